#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path[:0] = [os.path.dirname(os.path.abspath(__file__)),
               os.path.dirname(os.path.dirname(os.path.abspath(__file__)))]
from meas import noise, oplog, raw, spectrum  # noqa: E402
from track_noise import NoiseError, common_mode, cs_at_corner, density  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODEL = os.path.join(ROOT, "model")
CQ = 1e-12              # track_noise's integrating capacitor
R_SOURCE = 50.0         # Ohm per side, the bench's source
F_WHITE = 1e9           # gamma read here: flicker below 1e-3 of the white level
F_FLICKER = 100e3       # the pair's flicker corner read from here
N_NOISE = 40000         # held samples: a variance to sqrt(2/N) = 0.7% (1 sigma)
N_FFT = 4096
BIN_9M = 960            # 9.375 MHz: 15 of 64 repeated, so harmonics keep bins of their own
BIN_HI = 2047           # highest odd bin below fs/2
AMPLITUDE = 1.0         # V differential peak: 2 Vppd


class BenchError(Exception):
    """A failed step; the message is the bench's one-line reason."""


def fail(msg):
    sys.exit(f"model: {msg}")


def run(cmd, folder, log, what):
    """Run cmd in folder, its output to log; BenchError when it fails."""
    with open(os.path.join(folder, log), "w") as handle:
        res = subprocess.run(cmd, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if res.returncode != 0:
        raise BenchError(f"{what} failed (exit {res.returncode}, see {log})")


def ngspice(folder, deck, what):
    """Run a deck in batch mode; BenchError on an error or a transient-fallback op."""
    log = deck.replace(".sp", ".log")
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice is not on PATH")
    run([exe, "-b", deck], folder, log, what)
    text = open(os.path.join(folder, log), errors="replace").read()
    if re.search(r"^\s*Error|error:|has no AC value", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{what}: ngspice reported an error (see {log})")
    try:
        oplog.require_converged(os.path.join(folder, log))
    except oplog.OpLogError as exc:
        raise BenchError(f"{what}: {exc}")


def values(path, names):
    """{name: float} from ngspice's 'print a b > file' output; every name must be there."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc}")
    found = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        found[m.group(1).lower()] = float(m.group(2).rstrip(","))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{os.path.basename(path)} holds no {', '.join(missing)}")
    return {n: found[n] for n in names}


def fill(template, out, subst):
    text = open(os.path.join(BENCHES, template)).read()
    for key, val in subst.items():
        if key not in text:
            raise BenchError(f"{template} holds no {key}")
        text = text.replace(key, val)
    with open(out, "w") as handle:
        handle.write(text)


def subckt_lines(netlist, name):
    """The lines of subcircuit name in the netlist, continuations joined."""
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.I)
    if not m:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return m.group(0).splitlines()


def pair_cell(netlist, out):
    """model_pair D G S B: the preamp's XM1P with its sizes, copied from the netlist."""
    lines = subckt_lines(netlist, "saplow_preamp")
    params = [ln for ln in lines if ln.lower().startswith(".param")]
    device = [ln for ln in lines if ln.upper().startswith("XM1P ")]
    if len(device) != 1:
        raise BenchError("saplow_preamp holds no single XM1P")
    ports = device[0].split()[1:5]
    with open(out, "w") as handle:
        handle.write(f".subckt model_pair {' '.join(ports)}\n")
        handle.write("\n".join(params + device) + "\n.ends model_pair\n")


# ---- TRANSISTOR RUNS ----

def transistor_runs(folder, temp):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    # core_static without its own includes of the cells: the netlist holds them
    text = open(os.path.join(BENCHES, "core_static.spice")).read()
    text = re.sub(r"^\.include\s+\S*ip/\S+\s*$", "", text, flags=re.MULTILINE)
    with open(path("model_core_static.spice"), "w") as handle:
        handle.write(text)
    fill("model_track.sp", path("model_track_run.sp"),
         {"HEADER": header, "NETLIST": netlist, "CIRCUIT": "model_core_static.spice",
          "VDD_V": f"{float(os.environ['SIGNOFF_VDD']):.4f}"})
    ngspice(folder, "model_track_run.sp", "the core run (model_track.sp)")

    op = values(path("model_track_op.txt"),
                ["x_trk", "y_trk", "tail_trk", "gm_op", "gds_op", "id_op"])
    ron = {}
    for name in ("r_sin", "r_sfb", "r_rfb"):
        ron.update(values(path(f"model_track_{name.replace('_', '')}.txt"), [name]))
    r_par = values(path("model_track_rby.txt"), ["r_par"])["r_par"]

    # Y and W with X held and S_FB open: Y = Z^-1 of the two-port, one side
    zy = values(path("model_open_y.txt"), ["zyy_re", "zyy_im", "zwy_re", "zwy_im"])
    zw = values(path("model_open_w.txt"), ["zyw_re", "zyw_im", "zww_re", "zww_im"])
    z = np.array([[zy["zyy_re"] + 1j * zy["zyy_im"], zw["zyw_re"] + 1j * zw["zyw_im"]],
                  [zy["zwy_re"] + 1j * zy["zwy_im"], zw["zww_re"] + 1j * zw["zww_im"]]])
    y2 = np.linalg.inv(z)
    w_open = 2 * math.pi * 10e6
    c_yy = float(np.imag(y2[0, 0])) / w_open      # C_Y + Cgd (X is AC ground)
    c_w = float(np.imag(y2[1, 1])) / w_open

    # X's hold common mode against its track value, as track_noise checks it
    x_hold = common_mode(raw.find(path("model_hold_op.raw"), "op"))
    if abs(x_hold - op["x_trk"]) > 0.05:
        raise BenchError(f"X's hold common mode {x_hold:.3f} V is off its track value "
                         f"{op['x_trk']:.3f} V by more than 50 mV")

    # Cs and Cp, as track_noise
    hold = raw.find(path("model_hold.raw"), "ac")
    w = 2 * math.pi * hold.scale[0]
    cs_mim, c_bp = cs_at_corner(hold)
    vxd = hold["v(xp)"][0] - hold["v(xn)"][0]
    vpd = hold["v(xdut.pp)"][0] - hold["v(xdut.pn)"][0]
    cp = float(np.imag(2e-6 / (w * vxd)) - cs_mim * np.real(1 - vpd / vxd))

    # OTA: its gain from X to the outputs over frequency, and the hold loop's crossover
    ac = raw.find(path("model_hold_ac.raw"), "ac")
    f = ac.scale.real
    a_ota = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(xn)"] - ac["v(xp)"])
    beta = cs_mim / (cs_mim + cp)
    loop = np.abs(a_ota) * beta
    if not loop[0] > 10 or not loop[-1] < 1:
        raise BenchError(f"the hold loop's gain {loop[0]:.3g}..{loop[-1]:.3g} has no "
                         f"crossover")
    k = int(np.argmax(loop < 1))
    f_u = math.exp(np.interp(0, np.log([loop[k], loop[k - 1]]), np.log([f[k], f[k - 1]])))
    a0 = float(np.abs(a_ota[0]))

    # hold-phase output noise (1 pF loads), gain ~1 from the island to the output
    fh, sh = density(path("model_hold_noise.raw"))
    vn_hold = math.sqrt(noise.integrate(fh, sh))

    # the transistor noise ratio, track_noise's definition
    ktc2 = 2 * noise.ktc(temp, cs_mim + c_bp)
    scale = (CQ / cs_mim) ** 2
    fq, sq = density(path("model_track_nr.raw"))
    ratio = noise.integrate(fq, sq * scale) / ktc2
    fc, sc = density(path("model_track_conv.raw"))
    ratio_conv = noise.integrate(fc, sc * scale) / ktc2

    # the pair device and the resistors
    pair_cell(netlist, path("model_pair.spice"))
    fill("model_blocks.sp", path("model_blocks_run.sp"),
         {"HEADER": header, "NETLIST": netlist, "PAIR": "model_pair.spice",
          "X_TRK": f"{op['x_trk']:.6f}", "Y_TRK": f"{op['y_trk']:.6f}",
          "TAIL_TRK": f"{op['tail_trk']:.6f}"})
    ngspice(folder, "model_blocks_run.sp", "the block run (model_blocks.sp)")
    dev = values(path("model_blocks_op.txt"), ["gm_dev", "gds_dev", "i_rl"])
    acv = values(path("model_blocks_r.txt"), ["g_rfb", "g_y"])
    acv.update(values(path("model_blocks_cgd.txt"), ["cgd"]))
    fp, sp = density(path("model_pair_noise.raw"))
    s_white = float(np.exp(np.interp(np.log(F_WHITE), np.log(fp), np.log(sp))))
    s_low = float(np.exp(np.interp(np.log(F_FLICKER), np.log(fp), np.log(sp))))
    kt = noise.K_B * (temp + noise.T0)
    gamma = s_white / (4 * kt * dev["gm_dev"])
    f_knee = (s_low / s_white - 1) * F_FLICKER
    fg, sg = density(path("model_pair_gate_noise.raw"))
    s_ig = float(np.exp(np.interp(np.log(F_WHITE), np.log(fg), np.log(sg))))
    fs_, ss_ = density(path("model_sfb_noise.raw"))
    s_sfb = float(np.exp(np.interp(np.log(F_WHITE / 10), np.log(fs_), np.log(ss_))))
    g_n_sfb = s_sfb / (4 * kt)
    r_fb = 1 / acv["g_rfb"]
    r_l = 1 / (acv["g_y"] - acv["g_rfb"])
    r_l_dc = (float(os.environ["SIGNOFF_VDD"]) - op["y_trk"]) / dev["i_rl"]
    r_by = 1 / (1 / r_par - 1 / ron["r_rfb"])

    # the kit's switch noise: S_FB must make its 4kT/R_on (kit notes: check it is positive)
    if not 0.8 < g_n_sfb * ron["r_sfb"] < 1.25:
        raise BenchError(f"S_FB's noise is {g_n_sfb * ron['r_sfb']:.3f} of 4kT/R_on")
    if not math.isclose(dev["gm_dev"], op["gm_op"], rel_tol=0.01):
        raise BenchError(f"the lone pair device's gm {dev['gm_dev']:.4g} S is off the "
                         f"core's {op['gm_op']:.4g} S: not biased as in track")
    if not math.isclose(r_fb, ron["r_rfb"], rel_tol=0.02):
        raise BenchError(f"R_FB from the block run ({r_fb:.1f}) and in place "
                         f"({ron['r_rfb']:.1f}) differ")
    return dict(
        gm=dev["gm_dev"], gds=dev["gds_dev"], gamma=gamma, f_knee=f_knee, cgd=acv["cgd"],
        r_l=r_l, r_l_dc=r_l_dc, r_fb=r_fb, r_on_in=ron["r_sin"], r_on_fb=ron["r_sfb"],
        r_on_by=r_by,
        cs=cs_mim, c_bp=c_bp, cp=cp, c_y=c_yy - acv["cgd"], c_w=c_w, s_ig_1g=s_ig,
        g_n_sfb=g_n_sfb, a0=a0, beta=beta, f_u=f_u, vn_hold=vn_hold,
        x_trk=op["x_trk"], id=op["id_op"], ratio=ratio, ratio_conv=ratio_conv)


# ---- THE MODEL IN ICARUS ----

def model_args(p, temp):
    """Plusargs of model/saplow_th.sv from the block figures."""
    args = dict(GM=p["gm"], GDS=p["gds"], GAMMA=p["gamma"], F_KNEE=p["f_knee"],
                S_IG=p["s_ig_1g"], R_L=p["r_l"], R_FB=p["r_fb"], R_ON_IN=p["r_on_in"],
                R_ON_FB=p["r_on_fb"], R_ON_BY=p["r_on_by"], R_S=R_SOURCE, CS=p["cs"],
                CP=p["cp"], CGD=p["cgd"], C_Y=p["c_y"], C_W=p["c_w"], TEMP=temp,
                A0=p["a0"], F_U=p["f_u"], VN_HOLD=p["vn_hold"])
    return [f"+{k}={v:.9g}" for k, v in args.items()]


def model_record(folder, vvp, args, name, extra):
    """(held samples, {name: value} printed by the testbench) of one model run."""
    out = f"model_{name}.txt"
    cmd = [vvp, "-n", "model_tb.vvp", *args, f"+OUT={out}", *extra]
    run(cmd, folder, f"model_{name}.log", f"the model's {name} run")
    text = open(os.path.join(folder, f"model_{name}.log")).read()
    printed = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    for key in ("gain", "ratio_nr_equation", "ratio_conv_equation", "tau_hold_ns", "aperture_ns"):
        if key not in printed:
            raise BenchError(f"the model's {name} run printed no {key}")
    held = np.loadtxt(os.path.join(folder, out))
    return held, printed


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    p = transistor_runs(folder, temp)

    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("iverilog or vvp is not on PATH")
    run([iverilog, "-g2012", "-o", "model_tb.vvp", os.path.join(MODEL, "saplow_th.sv"),
         os.path.join(MODEL, "saplow_th_tb.sv")], folder, "model_iverilog.log",
        "compiling the model")
    args = model_args(p, temp)
    # Coarse output steps for the records: the held value at the read is the same
    # exponential; T_STEP 500 ps takes 40000 periods in ~3 s against ~6 s at 250 ps.
    common = ["+T_STEP=500"]
    kt2 = 2 * noise.K_B * (temp + noise.T0)
    cs_ktc = p["cs"] + p["c_bp"]         # track_noise's Cs for 2kT/Cs

    held, info = model_record(folder, vvp, args, "noise_nr",
                              common + [f"+COUNT={N_NOISE}", "+NR=1", "+HOLD_NOISE=0",
                                        "+SEED=1"])
    gain = info["gain"]
    ratio_model = float(np.var(held)) / gain ** 2 / (kt2 / cs_ktc)
    ratio_eq = info["ratio_nr_equation"] * cs_ktc / p["cs"]
    held_c, info_c = model_record(folder, vvp, args, "noise_conv",
                                  common + [f"+COUNT={N_NOISE // 4}", "+NR=0", "+HOLD_NOISE=0",
                                            "+SEED=2"])
    ratio_conv_model = float(np.var(held_c)) / gain ** 2 / (kt2 / cs_ktc)
    ratio_conv_eq = info["ratio_conv_equation"] * cs_ktc / p["cs"]
    if not math.isclose(ratio_model, ratio_eq, rel_tol=0.04):
        raise BenchError(f"the model's record ({ratio_model:.4f}) is off its own equation "
                         f"({ratio_eq:.4f}) by more than 4% (6 standard errors)")

    records = {}
    for tag, cycles, coprime, seed in (("9m", BIN_9M, False, 3), ("hi", BIN_HI, True, 4)):
        x, _ = model_record(folder, vvp, args, f"tone_{tag}",
                            common + [f"+COUNT={N_FFT}", f"+CYCLES={cycles}",
                                      f"+AMPLITUDE={AMPLITUDE}", f"+SEED={seed}"])
        if len(x) != N_FFT:
            raise BenchError(f"the {tag} record holds {len(x)} samples, not {N_FFT}")
        records[tag] = (x, cycles, coprime)
    np.savetxt(os.path.join(folder, "model_record_9m.txt"), records["9m"][0], fmt="%.9e")

    err = abs(ratio_model - p["ratio"]) / p["ratio"] * 100
    print(f"gm_ms = {p['gm'] * 1e3:.4f}")
    print(f"gds_ms = {p['gds'] * 1e3:.4f}")
    print(f"gamma = {p['gamma']:.4f}")
    print(f"f_knee_mhz = {p['f_knee'] / 1e6:.4f}")
    print(f"s_ig_1g_a2hz = {p['s_ig_1g']:.4e}")
    print(f"r_l_ohm = {p['r_l']:.2f}")
    print(f"r_l_dc_ohm = {p['r_l_dc']:.2f}")
    print(f"r_fb_ohm = {p['r_fb']:.2f}")
    print(f"r_on_sin_ohm = {p['r_on_in']:.3f}")
    print(f"r_on_sfb_ohm = {p['r_on_fb']:.3f}")
    print(f"r_on_sby_ohm = {p['r_on_by']:.3f}")
    print(f"sfb_noise_per_4kt_gon = {p['g_n_sfb'] * p['r_on_fb']:.4f}")
    print(f"cs_pf = {p['cs'] * 1e12:.5f}")
    print(f"cs_bp_ff = {p['c_bp'] * 1e15:.3f}")
    print(f"cp_pf = {p['cp'] * 1e12:.5f}")
    print(f"cx_pf = {(p['cs'] + p['cp']) * 1e12:.5f}")
    print(f"cgd_ff = {p['cgd'] * 1e15:.3f}")
    print(f"c_y_ff = {p['c_y'] * 1e15:.3f}")
    print(f"c_w_ff = {p['c_w'] * 1e15:.3f}")
    print(f"x_cm = {p['x_trk']:.4f}")
    print(f"a0_db = {20 * math.log10(p['a0']):.2f}")
    print(f"beta = {p['beta']:.4f}")
    print(f"f_u_mhz = {p['f_u'] / 1e6:.2f}")
    print(f"tau_hold_ns = {info['tau_hold_ns']:.4f}")
    print(f"aperture_ns = {info['aperture_ns']:.4f}")
    print(f"gain_error_ppm = {(1 - gain) * 1e6:.1f}")
    print(f"vn_hold_uv = {p['vn_hold'] * 1e6:.2f}")
    print(f"noise_samples = {len(held)}")
    print(f"noise_ratio_model_eq = {ratio_eq:.4f}")
    print(f"noise_ratio_conv_model = {ratio_conv_model:.4f}")
    print(f"noise_ratio_conv_model_eq = {ratio_conv_eq:.4f}")
    print(f"noise_ratio_conv_transistor = {p['ratio_conv']:.4f}")
    for tag, (x, cycles, coprime) in records.items():
        r = spectrum.sndr(x, cycles, full_scale=AMPLITUDE, coprime=coprime)
        # The model is linear: its SFDR is set by noise alone and is not compared with
        # the transistors' (the sfdr row judges those).
        f = spectrum.sfdr(x, cycles, coprime=coprime)
        print(f"sndr_{tag}_db = {r['sndr_db']:.3f}")
        print(f"sfdr_{tag}_db = {f['sfdr_db']:.3f}")
        print(f"floor_{tag}_dbfs = {r['floor_dbfs']:.3f}")
    print(f"noise_ratio_transistor = {p['ratio']:.4f}")
    print(f"noise_ratio_model = {ratio_model:.4f}")
    print(f"noise_ratio_err_pct = {err:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NoiseError, raw.RawError, KeyError, ValueError, OSError) as exc:
        fail(str(exc))
