#!/bin/bash
set -uo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?}/logic
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
model=$root/model/saplow_th.sv
rm -rf "$out"
mkdir -p "$out"

die() {
  echo "logic bench: $*" >&2
  exit 1
}

for file in "$model" "$root/rtl/saplow_ctrl.sv" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$file" ] || die "missing $file"
done

# GATE-LEVEL NETLIST
# The flow's own synthesis step, run here with the flow's configuration.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/synth" \
  NUM_CORES=1 synth > "$out/synth.log" 2>&1 || die "synthesis failed, see $out/synth.log"
netlist=$out/synth/results/ihp-sg13g2/saplow_ctrl/base/1_2_yosys.v
[ -s "$netlist" ] || die "no netlist at $netlist"

# CELL MODELS
# Icarus rejects the cells' 'ifnone' edge-sensitive paths, so a copy without them is
# compiled. Every path delay there is zero, and Icarus ignores specify paths anyway.
python3 - "$cells/sg13g2_stdcell.v" "$out/sg13g2_stdcell.v" <<'PY' || die "cell model copy failed"
import re, sys
text = open(sys.argv[1]).read()
text, count = re.subn(r"ifnone\s*\n\s*\([^;]*;\n", "", text)
if count == 0:
    sys.exit("no ifnone path found: the cell models changed")
open(sys.argv[2], "w").write(text)
PY

# RUNS
# The model wakes 990 ns after pd falls: inside the window that the bench checks.
plusargs="+T_WAKE_NS=990 +NOISE=0"
total=0
summary=()

run() {
  local name=$1
  shift
  iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log"; die "$name: compile failed"; }
  vvp -n "$out/$name.vvp" $plusargs > "$out/$name.log" 2>&1 \
    || { tail -n 20 "$out/$name.log"; die "$name: run failed"; }
  grep -q 'finish called' "$out/$name.log" || die "$name: did not reach \$finish"
  local line
  line=$(grep -E '^failures = [0-9]+$' "$out/$name.log" | tail -n 1)
  [ -n "$line" ] || { tail -n 20 "$out/$name.log"; die "$name: no failure count"; }
  local count=${line#failures = }
  grep '^FAIL' "$out/$name.log" | head -n 20 | sed "s/^/$name: /"
  [ "$count" -le 20 ] || echo "$name: $((count - 20)) more failures in $out/$name.log"
  total=$((total + count))
  summary+=("$name: $count failures")
}

rtl=$root/rtl/saplow_ctrl.sv
gates=("$out/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$netlist")

run rtl_bench  "$rtl" "$root/tb/saplow_ctrl_tb.sv" "$model"
run rtl_reset  "$rtl" "$root/tb/saplow_ctrl_reset_tb.sv"
run gate_bench "${gates[@]}" "$root/tb/saplow_ctrl_tb.sv" "$model"
run gate_reset "${gates[@]}" "$root/tb/saplow_ctrl_reset_tb.sv"

printf '%s\n' "${summary[@]}"
echo "failures = $total"
