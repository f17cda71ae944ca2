* saplow_bias: cascode bias bank of Saplow, fed 20 uA from the bench into IBIAS.
*
* Ports: VDD VSS; IBIAS = reference current input (20 uA flows INTO the pin);
*        PD = power down, a DVDD (1.2 V) logic level, high = off;
*        VBN VBNC VBP VBPC = bias lines (gate loads only).
*
* Contract (unit devices; every consumer sizes in these units):
*   VBN/VBNC: a unit sg13_hv_nmos w=4u l=1u with gate VBN, its drain held by a cascode
*             unit sg13_hv_nmos w=4u l=0.5u with gate VBNC, carries 25 uA at typical.
*             VBNC leaves the unit's drain at Vds ~0.45 V (vdsat ~0.29 V at typical):
*             >= 150 mV above saturation at every corner.
*   VBP/VBPC: a unit sg13_hv_pmos w=16u l=1u (source at VDD) with gate VBP, its drain
*             held by a cascode unit sg13_hv_pmos w=16u l=0.5u with gate VBPC, carries
*             25 uA at typical. VBPC leaves the unit at Vsd ~0.42 V (vdsat ~0.24 V).
*   PD high:  VBN = VBNC = VSS and VBP = VBPC = VDD: every current of the bank and of
*             every consumer is off. The bench's 20 uA still flows into IBIAS and on to
*             VSS through the pull-down; the bank's own draw is the level shifter's weak
*             pull-up (< 1 uA).
*
* Start-up: nothing here is a loop. IBIAS alone sets VBN and VBNC (branch N); branch P
* is a cascoded NMOS unit that sinks 25 uA out of the PMOS reference. With IBIAS
* flowing the bank has one operating point: no start-up deadlock, no start-up circuit.
*
* Wide-swing cascode without a second reference: the input current crosses R_X before
* the cascode, so VBNC = VBN + 20 uA * R_X, and the unit's Vds = VBNC - Vgs(cascode)
* ~ Vgs(unit) + I*R_X - Vgs(cascode); the same on the PMOS side with R_Y.
*
* Junction areas: single-finger devices ad = as = w*0.6u, pd = ps = 2*(w+0.6u) (a 0.6 um
* source/drain extension on both sides of the gate).
* Supply current: 25 uA (branch P) from VDD; the 20 uA of IBIAS comes from the bench.

.subckt saplow_bias VDD VSS IBIAS PD VBN VBNC VBP VBPC

* ---- Branch N: IBIAS -> R_IN -> VBNC -> R_X -> VBN -> cascode -> reference ----
* R_IN only keeps the pin and the VBNC line apart (1.0 k, 20 mV).
XRIN  IBIAS VBNC VSS rppd w=1u l=3.8u
* R_X = 21 k (0.42 V at 20 uA): sets the reference's Vds to ~0.45 V, the same as a
* consumer unit's under its VBNC cascode, so VBN is the unit's gate voltage at 25 uA.
XRX   VBNC VBN VSS rppd w=0.5u l=40u
* Reference: 0.8 of a unit (20 uA) under 0.8 of a cascode unit, gate tied to the
* cascode's drain (VBN).
XMNC  VBN VBNC NREF VSS sg13_hv_nmos w=3.2u l=0.5u ad=1.92p as=1.92p pd=7.6u ps=7.6u
XMN   NREF VBN VSS VSS  sg13_hv_nmos w=3.2u l=1u   ad=1.92p as=1.92p pd=7.6u ps=7.6u

* ---- Branch P: one NMOS unit pair sinks 25 uA out of the PMOS reference ----
XMSN  NSNK VBN VSS VSS  sg13_hv_nmos w=4u l=1u   ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMSNC VBPC VBNC NSNK VSS sg13_hv_nmos w=4u l=0.5u ad=2.4p as=2.4p pd=9.2u ps=9.2u
* R_Y = 17.8 k (0.44 V at 25 uA): VBPC = VBP - 25 uA * R_Y.
XRY   VBP VBPC VSS rppd w=0.5u l=34.5u
* PMOS reference: one unit under one cascode unit, gate tied to the cascode's drain (VBP).
XMPC  VBP VBPC PREF VDD sg13_hv_pmos w=16u l=0.5u ad=9.6p as=9.6p pd=33.2u ps=33.2u
XMP   PREF VBP VDD VDD  sg13_hv_pmos w=16u l=1u   ad=9.6p as=9.6p pd=33.2u ps=33.2u

* ---- Power down ----
* PD (1.08-1.32 V) on hv NMOS: ~0.3-0.5 V of overdrive at the slow corner, enough to
* pull the lines down against the 20 uA of IBIAS with a few mV (w=10u).
XMDN1 VBN  PD VSS VSS sg13_hv_nmos w=10u l=0.45u ad=6p as=6p pd=21.2u ps=21.2u
XMDN2 VBNC PD VSS VSS sg13_hv_nmos w=10u l=0.45u ad=6p as=6p pd=21.2u ps=21.2u
* Level shift PD to VDD: PDB = not PD at VDD level. Ratioed on purpose: the pull-up is
* a long, weak PMOS (always on, < 1 uA when PD is high), so no DVDD supply is needed.
XMLN  PDB PD  VSS VSS sg13_hv_nmos w=2u l=0.45u ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMLP  PDB VSS VDD VDD sg13_hv_pmos w=0.5u l=40u ad=0.3p as=0.3p pd=2.2u ps=2.2u
* PDB low pulls the PMOS lines to VDD.
XMUP1 VBP  PDB VDD VDD sg13_hv_pmos w=4u l=0.4u ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMUP2 VBPC PDB VDD VDD sg13_hv_pmos w=4u l=0.4u ad=2.4p as=2.4p pd=9.2u ps=9.2u

* Decoupling of the lines against supply and switching kicks (MOS gate caps would
* move with bias; cap_cmim is linear). 0.5 pF each, to the rail each line references.
XCDN  VBN  VSS cap_cmim w=18u l=18u
XCDNC VBNC VSS cap_cmim w=18u l=18u
XCDP  VDD VBP  cap_cmim w=18u l=18u
XCDPC VDD VBPC cap_cmim w=18u l=18u
.ends saplow_bias
