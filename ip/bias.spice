* saplow_bias: cascode bias bank, 20 uA into IBIAS
* Units: NMOS 4u/1u under 4u/0.5u, PMOS 16u/1u under 16u/0.5u, 25 uA each
* VBT, VBTC: the preamp tail's own lines, apart from VBN, VBNC (OTA, branch P)

.subckt saplow_bias VDD VSS IBIAS PD VBN VBNC VBP VBPC VBT VBTC

* ---- BRANCH N ----
* R_IN 1.0 k
XRIN  IBIAS VBNC VSS rppd w=1u l=3.8u
* R_X 21 k: reference at Vds ~0.45 V, as a unit under its cascode
XRX   VBNC VBN VSS rppd w=0.5u l=40u
* reference, 0.8 unit (20 uA)
XMNC  VBN VBNC NREF VSS sg13_hv_nmos w=3.2u l=0.5u ad=1.92p as=1.92p pd=7.6u ps=7.6u
XMN   NREF VBN VSS VSS  sg13_hv_nmos w=3.2u l=1u   ad=1.92p as=1.92p pd=7.6u ps=7.6u

* ---- BRANCH P ----
XMSN  NSNK VBN VSS VSS  sg13_hv_nmos w=4u l=1u   ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMSNC VBPC VBNC NSNK VSS sg13_hv_nmos w=4u l=0.5u ad=2.4p as=2.4p pd=9.2u ps=9.2u
* R_Y 17.8 k
XRY   VBP VBPC VSS rppd w=0.5u l=34.5u
* PMOS reference
XMPC  VBP VBPC PREF VDD sg13_hv_pmos w=16u l=0.5u ad=9.6p as=9.6p pd=33.2u ps=33.2u
XMP   PREF VBP VDD VDD  sg13_hv_pmos w=16u l=1u   ad=9.6p as=9.6p pd=33.2u ps=33.2u

* ---- BRANCH T: PREAMP TAIL ----
* PMOS unit into an NMOS unit reference as branch N, 25 uA; the tail is switched in
* hold, and on VBN its gate charge starved the OTA's tail (design notes)
XMTP  TPA  VBP  VDD VDD sg13_hv_pmos w=16u l=1u   ad=9.6p as=9.6p pd=33.2u ps=33.2u
XMTPC VBTC VBPC TPA VDD sg13_hv_pmos w=16u l=0.5u ad=9.6p as=9.6p pd=33.2u ps=33.2u
* R_T 17 k: 25 uA x R_T as branch N's R_X drop
XRT   VBTC VBT VSS rppd w=0.5u l=32u
XMTRC VBT VBTC TR1 VSS sg13_hv_nmos w=4u l=0.5u ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMTR  TR1 VBT  TR2 VSS sg13_hv_nmos w=4u l=1u   ad=2.4p as=2.4p pd=9.2u ps=9.2u
* replica of the tail's source switch (80u/0.45u at 1 mA), always on
XMTRS TR2 VDD  VSS VSS sg13_hv_nmos w=2u l=0.45u ad=1.2p as=1.2p pd=5.2u ps=5.2u

* ---- POWER DOWN ----
* PD at 1.08 V leaves ~0.3 V of overdrive at ss: w=10u pulls the lines down against
* IBIAS's 20 uA
XMDN1 VBN  PD VSS VSS sg13_hv_nmos w=10u l=0.45u ad=6p as=6p pd=21.2u ps=21.2u
XMDN2 VBNC PD VSS VSS sg13_hv_nmos w=10u l=0.45u ad=6p as=6p pd=21.2u ps=21.2u
* branch T stops with VBP; these empty its lines
XMDN3 VBT  PD VSS VSS sg13_hv_nmos w=2u l=0.45u ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMDN4 VBTC PD VSS VSS sg13_hv_nmos w=2u l=0.45u ad=1.2p as=1.2p pd=5.2u ps=5.2u
* PD level shift: ratioed on purpose, the weak pull-up needs no DVDD
XMLN  PDB PD  VSS VSS sg13_hv_nmos w=2u l=0.45u ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMLP  PDB VSS VDD VDD sg13_hv_pmos w=0.5u l=40u ad=0.3p as=0.3p pd=2.2u ps=2.2u
* PMOS line pull-ups
XMUP1 VBP  PDB VDD VDD sg13_hv_pmos w=4u l=0.4u ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMUP2 VBPC PDB VDD VDD sg13_hv_pmos w=4u l=0.4u ad=2.4p as=2.4p pd=9.2u ps=9.2u

* ---- DECOUPLING ----
* cap_cmim, linear where MOS caps move with bias
XCDN  VBN  VSS cap_cmim w=18u l=18u
XCDNC VBNC VSS cap_cmim w=18u l=18u
XCDP  VDD VBP  cap_cmim w=18u l=18u
XCDPC VDD VBPC cap_cmim w=18u l=18u
XCDT  VBT  VSS cap_cmim w=18u l=18u
XCDTC VBTC VSS cap_cmim w=18u l=18u
.ends saplow_bias
