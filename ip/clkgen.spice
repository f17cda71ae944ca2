* saplow_clkgen: non-overlapping clock generator
* Junction areas: 0.6u strips, drain on floor((ng+1)/2) of them, source floor(ng/2)+1

* ---- LEAF CELLS ----
* inverter
.subckt saplow_clkgen_inv IN OUT VP VN wn=1u wp=3u ngn=1 ngp=1 lnm=0.45u lpm=0.4u
.param ext=0.6u
XMN OUT IN VN VN sg13_hv_nmos w={wn} l={lnm} ng={ngn}
+ ad={floor((ngn+1)/2)*wn/ngn*ext} pd={floor((ngn+1)/2)*2*(wn/ngn+ext)}
+ as={(floor(ngn/2)+1)*wn/ngn*ext} ps={(floor(ngn/2)+1)*2*(wn/ngn+ext)}
XMP OUT IN VP VP sg13_hv_pmos w={wp} l={lpm} ng={ngp}
+ ad={floor((ngp+1)/2)*wp/ngp*ext} pd={floor((ngp+1)/2)*2*(wp/ngp+ext)}
+ as={(floor(ngp/2)+1)*wp/ngp*ext} ps={(floor(ngp/2)+1)*2*(wp/ngp+ext)}
.ends saplow_clkgen_inv

* NAND2, series NMOS 2x
.subckt saplow_clkgen_nand2 A B OUT VP VN wn=2u wp=3u
.param ext=0.6u
XMN1 OUT A M VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN2 M B VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMP1 OUT A VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP2 OUT B VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
.ends saplow_clkgen_nand2

* NAND3
.subckt saplow_clkgen_nand3 A B C OUT VP VN wn=3u wp=3u
.param ext=0.6u
XMN1 OUT A M1 VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN2 M1 B M2 VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN3 M2 C VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMP1 OUT A VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP2 OUT B VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP3 OUT C VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
.ends saplow_clkgen_nand3

* NOR2, series PMOS 2x
.subckt saplow_clkgen_nor2 A B OUT VP VN wn=1u wp=6u
.param ext=0.6u
XMN1 OUT A VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN2 OUT B VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMP1 M A VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP2 OUT B M VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
.ends saplow_clkgen_nor2

* rppd-C delay, ~R*C*ln(2)
* R and C set it, not the MOS: RC moves -19%/+21% over bcs/wcs, inverter chains ~2x
.subckt saplow_clkgen_rcdel IN OUT VP VN r_l=10u c_w=5u
XR IN N2 VN rppd w=0.5u l={r_l} b=0
XC N2 VN cap_cmim w={c_w} l={c_w}
XS N2 OUT VP VN saplow_clkgen_inv wn=0.6u wp=1.8u
.ends saplow_clkgen_rcdel

* rppd-C delay with reset
* MPR recharges C while RB is low; without it ph1r was 0.4 ns longer after an idle period
.subckt saplow_clkgen_rcdelr IN OUT RB VP VN r_l=10u c_w=5u
.param ext=0.6u
XR IN N2 VN rppd w=0.5u l={r_l} b=0
XC N2 VN cap_cmim w={c_w} l={c_w}
XMPR N2 RB VP VP sg13_hv_pmos w=1u l=0.4u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XS N2 OUT VP VN saplow_clkgen_inv wn=0.6u wp=1.8u
.ends saplow_clkgen_rcdelr

* level shifter DVDD to VDD, contention-free
* sized at ss, -40 C, DVDD 1.08 V, VDD 3.6 V: ~0.2-0.3 V of overdrive on MN1, MN2
.subckt saplow_clkgen_ls IN OUT OUTB VDD DVDD VSS wn1=8u wn2=8u
.param ext=0.6u
* DVDD-domain inverter, PMOS 4x
XI IN INB DVDD VSS saplow_clkgen_inv wn=1u wp=4u
XMNA XA YB VSS VSS sg13_hv_nmos w={wn1} l=0.45u ng=2
+ ad={wn1/2*ext} pd={2*(wn1/2+ext)} as={wn1*ext} ps={4*(wn1/2+ext)}
XMN1 X IN XA VSS sg13_hv_nmos w={wn1} l=0.45u ng=2
+ ad={wn1/2*ext} pd={2*(wn1/2+ext)} as={wn1*ext} ps={4*(wn1/2+ext)}
* RX ~50k defines X in DC; ~16 uA only while the mirror conducts
XRX X VDD VSS rppd w=0.5u l=96u b=0
XMP1 X X VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad={2u*ext} pd={2*(2u+ext)} as={2u*ext} ps={2*(2u+ext)}
XMP2 Y X VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 ad={4u*ext} pd={2*(4u+ext)} as={8u*ext} ps={4*(4u+ext)}
XMN2 Y INB VSS VSS sg13_hv_nmos w={wn2} l=0.45u ng=2
+ ad={wn2/2*ext} pd={2*(wn2/2+ext)} as={wn2*ext} ps={4*(wn2/2+ext)}
XMPK Y YB VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ad={0.5u*ext} pd={2*(0.5u+ext)} as={0.5u*ext} ps={2*(0.5u+ext)}
XIY Y YB VDD VSS saplow_clkgen_inv wn=1u wp=3u
* output buffers
XIO YB OUT VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XIOB OUT OUTB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
.ends saplow_clkgen_ls

* latch, transparent at EN = 1
.subckt saplow_clkgen_latch D Q EN ENB VP VN
.param ext=0.6u
* input clocked inverter
XN1 N1 D VN VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XN2 QB EN N1 VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XP1 P1 D VP VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
XP2 QB ENB P1 VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
* keeper clocked inverter
XN3 N3 Q VN VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XN4 QB ENB N3 VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XP3 P3 Q VP VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
XP4 QB EN P3 VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
XQ QB Q VP VN saplow_clkgen_inv wn=1u wp=3u
.ends saplow_clkgen_latch

* phase driver: OUT = !NB, OUTB = NB
* pre-drivers at fanout 4, N:P 1:3
.subckt saplow_clkgen_drv NB OUT OUTB VP VN wn=4u wp=12u ngn=1 ngp=3 wnb=4u wpb=12u
+ ngnb=1 ngpb=3
XA1 NB A1 VP VN saplow_clkgen_inv wn={max(0.5u,(wn+wp)/64)} wp={max(1.5u,3*(wn+wp)/64)}
XA2 A1 A2 VP VN saplow_clkgen_inv wn={(wn+wp)/16} wp={3*(wn+wp)/16} ngn=1 ngp={max(1,floor(3*(wn+wp)/16/5u+0.99))}
XA3 A2 OUT VP VN saplow_clkgen_inv wn={wn} wp={wp} ngn={ngn} ngp={ngp}
XB1 NB B1 VP VN saplow_clkgen_inv wn={(wnb+wpb)/16} wp={3*(wnb+wpb)/16} ngn=1 ngp={max(1,floor(3*(wnb+wpb)/16/5u+0.99))}
XB2 B1 OUTB VP VN saplow_clkgen_inv wn={wnb} wp={wpb} ngn={ngnb} ngp={ngpb}
.ends saplow_clkgen_drv

* ---- TAIL SWITCH PHASES ----
* Preamp tail off from the hold's start (B rises, after ph1e and ph1 fall) to the next
* CLK rise, and only in a hold that follows a track and is not the first of a long one:
* QT latches !B while CB is high, so through a long hold (B high through CLK high) QT is
* 0; TRK (TRKHB, the level shifter's spare output) low at the hold's start keeps the
* first period on too. TRK is launched on CLK's fall, ahead of B's rise.
* PTG: gates on their lines; PTS: source switch on. Off: PTG falls, PTS a delay later;
* on: PTS rises, PTG a delay later.
* TRK_L itself is not tapped: a gate on it tipped the whole circuit's operating point
* (KLU) into failing
.subckt saplow_clkgen_tail B CB TRKHB PTS PTG VP VN
* taps, minimum: B and CB time the phases
XTB1 B BT1 VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
XTB2 BT1 BT2 VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
* CB through a copy of REQ's rppd-C delay: the tail turns on as late after the CLK rise
* as ph2 ends, so after the read at every corner (from CB itself it turned on 0.3-0.6 ns
* before the read once REQ's delay lengthened ph2)
XTC1 CB CBN VP VN saplow_clkgen_rcdel r_l=40u c_w=5u
XTC2 CBN CBP VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
* QT = !B through CLK high, held while CB is low
XLQ BT1 QT CBP CBN VP VN saplow_clkgen_latch
* ON = !(B & QT & TRK); OND its copy, skewed: PTS falls 0.4-0.8 ns after PTG (the
* source cut soon after the gates are off), PTG rises 0.4-1.0 ns after PTS (the tail's
* nodes back before the gates rejoin their lines). Four 1u inverters gave 1.3 ns on the
* fall: 0.13 mW of tail current at tt.
XTT TRKHB TRKT VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
XON BT2 QT TRKT ON0 VP VN saplow_clkgen_nand3 wn=1u wp=1.5u
* ON0 to ON: the rise ~0.5 ns later, the fall ~0.1 ns; PTS then rises 0.4-0.7 ns after
* the read over the corners, against 0.05 ns at tt without it
XSK1 ON0 ONA VP VN saplow_clkgen_inv wn=0.5u wp=1.5u lnm=1u lpm=0.4u
XSK2 ONA ON VP VN saplow_clkgen_inv wn=0.5u wp=1.5u lnm=0.45u lpm=1u
XDL1 ON D1 VP VN saplow_clkgen_inv wn=0.5u wp=1.5u lnm=2u lpm=0.4u
XDL2 D1 OND VP VN saplow_clkgen_inv wn=0.5u wp=1.5u lnm=0.45u lpm=2u
* PTG = ON & OND, PTS = ON | OND
XGG ON OND PTGN VP VN saplow_clkgen_nand2 wn=1u wp=1.5u
XGS ON OND PTSN VP VN saplow_clkgen_nor2 wn=0.5u wp=3u
* drivers, fanout ~4
* PTS: source switch 80u/0.45u (~150 fF) plus 30 fF of wire
XS1 PTSN S1 VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
XS2 S1 S2 VP VN saplow_clkgen_inv wn=1u wp=3u
XS3 S2 PTS VP VN saplow_clkgen_inv wn=3u wp=9u ngn=1 ngp=2
* PTG: two 1u/0.45u gates plus 30 fF of wire
XG1 PTGN PTG VP VN saplow_clkgen_inv wn=1u wp=3u
.ends saplow_clkgen_tail

* ---- CLOCK GENERATOR ----
.subckt saplow_clkgen VDD VSS DVDD CLK TRK NR_EN PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B
+ PTS PTG
* logic at minimum size (0.5u/1.5u) unless a load needs more
XLSC CLK CLKH CLKHB VDD DVDD VSS saplow_clkgen_ls wn1=8u wn2=8u
XLST TRK TRKH TRKHB VDD DVDD VSS saplow_clkgen_ls wn1=4u wn2=4u
XLSN NR_EN NRH NRHB VDD DVDD VSS saplow_clkgen_ls wn1=4u wn2=4u
* level shifters
* clock taps CA, CB (+4), CC (+2)
XT1 CLKH T1 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT2 T1 CA VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT3 CA T3 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT4 T3 T4 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT5 T4 T5 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT6 T5 CB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT7 CB T7 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT8 T7 CC VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* TRK latch window: CA and CC low
* REQ = CB & TRK_L has no runt: TRK_L never changes while CB is high (review L4)
XWN CA CC LEN VDD VSS saplow_clkgen_nor2 wn=0.5u wp=3u
* minimum NOR
XWI LEN LENB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XLT TRKH TRKL LEN LENB VDD VSS saplow_clkgen_latch
* NR_EN latch, open while PH2 is high
* With the CLK window, NR_EN falling as CLK fell let PH1R re-open for 0.17 ns: a runt
XNE1 PH2 NENB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XNE2 NENB NEN VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* minimum
XLN NRH NRL NEN NENB VDD VSS saplow_clkgen_latch
* request REQB, REQ
* minimum NAND
XRQ CB TRKL REQB VDD VSS saplow_clkgen_nand2 wn=1u wp=1.5u
* REQ late by an rppd-C delay: ph2 ends later, the held output settles longer
* (R*C and MOS both slow at ss: ph2 ~0.9 ns longer there); REQ's fall reaches B long
* before PH1's
XRI REQB REQ VDD VSS saplow_clkgen_rcdel r_l=40u c_w=5u
* ---- NON-OVERLAP ----
* A = NOR(REQB, PH2'), B = NOR(REQ, PH1'), PH1', PH2' the loaded lines through 10k
* A passive delay keeps the loop's gain: gain stages here made the DC solution fail
* to converge
XNA REQB P2D A VDD VSS saplow_clkgen_nor2 wn=1u wp=6u
XNB REQ P1D B VDD VSS saplow_clkgen_nor2 wn=1u wp=6u
* RPA, RPB ~400k pull to the hold state: without them ngspice's operating point failed
* to converge at -40 C (doc/notes/clkgen.md); 400k costs ~8 uA, 100k cost ~30 uA
XRPA A VSS VSS rppd w=0.5u l=768u b=0
XRPB B VDD VSS rppd w=0.5u l=768u b=0
XF1R PH1 P1D VSS rppd w=0.5u l=19u b=0
XF2R PH2 P2D VSS rppd w=0.5u l=19u b=0
* ---- PH1E LEAD, PH1R WIDTH ----
* AB drives both rppd-C delays and the early path A2 (7 inverters)
* lead = t(AD) - t(A2); the inverters' share is slightly negative, to offset part of
* the R*C spread (slow MOS comes with wcs R and C)
XAB A AB VDD VSS saplow_clkgen_inv wn=2u wp=8u
XA2 AB A2X VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA3 A2X A2Y VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA4 A2Y A2Z VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA5 A2Z A2W VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA6 A2W A2V VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA7 A2V A2U VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA8 A2U A2 VDD VSS saplow_clkgen_inv wn=1.5u wp=4.5u
* A2 chain minimum, XA8 11u of gate
* r_l 36u, lead ~0.55 ns at tt; 26.7u gave 0.258 ns at ss, 85 C, 3.0 V, bcs, and 31.7u
* left S_FB open only 0.104 ns before S_IN began to turn off there (t_order)
XLD AB ADS VDD VSS saplow_clkgen_rcdel r_l=36u c_w=5u
XLD1 ADS ADX VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* AD = AB' | AD_rc: rises with A, falls after the RC; the track gets back the RC
* delay that REQ's gives to the hold
XLD2 ADX AB AD VDD VSS saplow_clkgen_nand2 wn=4u wp=6u
* LD2 fanout 2.6
* AR: 38 fF, R 166u, ph1r ~3.2 ns at tt; 186u gave 4.45 ns at ss_cold once AD rose with A
XRD AB AR A VDD VSS saplow_clkgen_rcdelr r_l=166u c_w=5u
XRS NRL AR RSTOPB VDD VSS saplow_clkgen_nand2 wn=1u wp=1.5u
* minimum NAND
* ---- PHASE GATES ----
* PH1 = AD; PH1E = A2 & AD; PH1R = A2 & AD & !(NR_L & AR); PH2 = B
XG1E A2 AD P1EN VDD VSS saplow_clkgen_nand2 wn=2u wp=3u
XG1 AD AD P1N VDD VSS saplow_clkgen_nand2 wn=2u wp=3u
XG1R A2 AD RSTOPB P1RN VDD VSS saplow_clkgen_nand3 wn=3u wp=3u
XG2 B B P2N VDD VSS saplow_clkgen_nand2 wn=1u wp=1.5u
* ---- DRIVERS ----
* big device on the edge that opens a switch; core gate loads at tt plus wires
* PH1 457+40 fF: N 12u, fall <= 0.3 ns (the lead is measured on it)
* PH1B 1535+40 fF: P 24u, S_IN's PMOS opens after S_FB
* PH1E, PH1EB, PH1R, PH1RB: both edges <= 150 ps at ss_hot
* PH2 101+40 fF: N 6u for a fast fall, as PH2 also gates S_OR and the OTA reset; a
* 0.66 ns fall moved the held output ~0.5 ns early (sfdr, ss_hot)
* PH2B 276+40 fF: 4u/12u
XD1 P1N PH1 PH1B VDD VSS saplow_clkgen_drv wn=12u wp=8u ngn=3 ngp=2 wnb=6u wpb=24u ngnb=2 ngpb=6
XD1E P1EN PH1E PH1EB VDD VSS saplow_clkgen_drv wn=6u wp=18u ngn=2 ngp=4 wnb=13u wpb=39u ngnb=3 ngpb=8
XD1R P1RN PH1R PH1RB VDD VSS saplow_clkgen_drv wn=6u wp=18u ngn=2 ngp=4 wnb=12u wpb=36u ngnb=3 ngpb=8
XD2 P2N PH2 PH2B VDD VSS saplow_clkgen_drv wn=6u wp=6u ngn=2 ngp=2 wnb=4u wpb=12u ngnb=1 ngpb=3
XTAIL B CB TRKHB PTS PTG VDD VSS saplow_clkgen_tail
.ends saplow_clkgen
