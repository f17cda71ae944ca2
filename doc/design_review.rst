Saplow: cases from the second review of the plan
================================================

The second review read the plan and the specification; it simulated nothing. Each
case below held for the plan as it was written. The project's answer says what was
run, what it showed, and where the case now stands. The first review's findings and
their evidence are in the project's review table (Saplow review table, docs folder).

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 14

   * - #
     - Case, in short
     - What the project does, and what was run
     - Status
   * - 1
     - The specification binds SFDR on the extracted core, but the sign-off
       configuration is of kind models and its sfdr row runs the whole circuit with
       the schematic core; a core-only row of an analog configuration can't give a
       held output, so a layout-coupled SFDR loss would pass unseen.
     - The core is not drawn yet. The rule is written into the open list under the
       key ``sfdr-extracted``: once the core is drawn, the configuration of kind
       analog runs sfdr and track_noise (noise_ratio) at every corner with the
       extracted core inside the analog top and the other blocks as schematics. Until
       then the sfdr row's figure says schematic (the datasheet and the README say so).
     - Not built yet (listed)
   * - 2
     - hold_loop under mismatch: with no differential DC path, a 1 mV offset rails
       the OTA, and the phase margin printed is that of a railed output stage.
     - hold_loop was built with slow differential DC feedback from the outputs (each
       X's 1 GOhm return sits at X's track voltage +- (OUTP-OUTN)/2 from bench
       controlled sources, far below the loop's crossover), sets X's common mode
       apart, prints the differential output (vod) and fails outside +-1 V. Run:
       ``signoff sim signoff/saplow.toml hold_loop --corner tt --samples 3`` gave vod
       from 2.9 to 8.4 mV and PM 67.4-70.2 deg; ota_ac does the same on its inputs.
     - Already handled
   * - 3
     - VDD and DVDD are separate supplies, but every corner moves them together; the
       CLK level shifter is weakest at VDD 3.6 V with DVDD 1.08 V, slow and cold.
     - The clock generator's shifter is contention-free (a current mirror pulls the
       output up; no PMOS fights the weak NMOS) and was sized at that pair. The
       configuration has project rows on the clkgen bench at ss, -40 C, VDD 3.6 V,
       DVDD 1.08 V and at the opposite pair (ff, 85 C, VDD 3.0 V, DVDD 1.32 V): every
       phase toggling at full swing, the non-overlap gap, the ph1e lead and the ph1r
       width. ``make crossings`` records the same runs.
     - Fixed (rows in the configuration)
   * - 4
     - Nothing says when sample_valid may rise after power-down; the bias lines need
       ~200 ns to recharge from the 20 uA reference, and a logic bench with a
       real-number model would pass while invalid samples are marked valid.
     - The control logic is not built yet. Its rule is written into the open list
       under the key ``ctrl-sample-valid``: sample_valid stays low for a stated
       number of periods after PD falls, the number checked against a transistor
       PD-release run at every corner. The supply start-up bench (startup) shows the
       bias currents settle 0.8 us after a 1 us supply ramp at typical; a PD-release
       bench is part of that item.
     - Not built yet (listed)
