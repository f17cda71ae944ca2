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

* OAI21: OUT = !((A1 | A2) & B)
.subckt saplow_clkgen_oai21 A1 A2 B OUT VP VN wn=2u wp=3u
.param ext=0.6u
XMN1 OUT A1 M VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN2 OUT A2 M VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN3 M B VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMP1 P A1 VP VP sg13_hv_pmos w={2*wp} l=0.4u ng=1 ad={2*wp*ext} pd={2*(2*wp+ext)} as={2*wp*ext} ps={2*(2*wp+ext)}
XMP2 OUT A2 P VP sg13_hv_pmos w={2*wp} l=0.4u ng=1 ad={2*wp*ext} pd={2*(2*wp+ext)} as={2*wp*ext} ps={2*(2*wp+ext)}
XMP3 OUT B VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
.ends saplow_clkgen_oai21

* rppd-C delay, ~R*C*ln(2)
* R and C set it, not the MOS: RC moves -19%/+21% over bcs/wcs, inverter chains ~2x
.subckt saplow_clkgen_rcdel IN OUT VP VN r_l=10u c_w=5u ws=0.6u
XR IN N2 VN rppd w=0.5u l={r_l} b=0
XC N2 VN cap_cmim w={c_w} l={c_w}
XS N2 OUT VP VN saplow_clkgen_inv wn={ws} wp={3*ws}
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
* Y, YB: the shifted level itself and its inverse, ahead of the output buffers
.subckt saplow_clkgen_ls IN OUT OUTB Y YB VDD DVDD VSS wn1=8u wn2=8u wi=4u wy=1u
.param ext=0.6u
* DVDD-domain inverter, PMOS 4x
XI IN INB DVDD VSS saplow_clkgen_inv wn={wi/4} wp={wi}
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
XIY Y YB VDD VSS saplow_clkgen_inv wn={wy} wp={3*wy}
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
* minimum size: CB and its taps time the tail's switches, off the sampling path
XTC1 CB CBN VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
XTC2 CBN CBP VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
* QT = !B through CLK high, held while CB is low
XLQ BT1 QT CBP CBN VP VN saplow_clkgen_latch
* ON = !(B & QT & TRK); OND its copy, skewed: PTS falls 0.4-0.8 ns after PTG (the
* source cut soon after the gates are off), PTG rises 0.4-0.9 ns after PTS (the tail's
* nodes back before the gates rejoin their lines). Four 1u inverters gave 1.3 ns on the
* fall: 0.13 mW of tail current at tt.
XTT TRKHB TRKT VP VN saplow_clkgen_inv wn=0.5u wp=1.5u
XON BT2 QT TRKT ON VP VN saplow_clkgen_nand3 wn=1u wp=1.5u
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
* ---- LEVEL SHIFTERS ----
* CLK's: the sampling edge leaves from its node Y (CLK's fall pulls Y down through MN2).
* XI's PMOS drives MN2's gate from DVDD against Y's fall coupled back through MN2's Cgd:
* 20u/16u put ph1e 1.42 ns after CLK at ss_cold, 5u/32u 2.65 ns, 30u/16u 1.36 ns
XLSC CLK CLKH CLKHB Y YB VDD DVDD VSS saplow_clkgen_ls wn1=16u wn2=16u wi=20u wy=2u
XLST TRK TRKH TRKHB TRKY TRKYB VDD DVDD VSS saplow_clkgen_ls wn1=4u wn2=4u
XLSN NR_EN NRH NRHB NRY NRYB VDD DVDD VSS saplow_clkgen_ls wn1=4u wn2=4u
* YD: Y late by an rppd-C delay, the ph1e lead (PH1E falls with Y, PH1 with YD)
XYD YB YD VDD VSS saplow_clkgen_rcdel r_l=4u c_w=5u ws=1.5u
* clock taps CB (+6), CC (+8) for the tail section and the TRK latch's window
XT1 CLKH T1 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT2 T1 CA VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT3 CA T3 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT4 T3 T4 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT5 T4 T5 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT6 T5 CB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT7 CB T7 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT8 T7 CC VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* TRK latch window: Y and CC low, so it opens after YD has fallen and shuts as Y rises
* REQB = !((Y | YD) & TRK_L) has no runt: TRK_L never changes while Y or YD is high
* (review L4)
XWN Y CC LEN VDD VSS saplow_clkgen_nor2 wn=0.5u wp=3u
XWI LEN LENB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XLT TRKH TRKL LEN LENB VDD VSS saplow_clkgen_latch
* NR_EN latch, open while PH2 is high
* With the CLK window, NR_EN falling as CLK fell let PH1R re-open for 0.17 ns: a runt
XNE1 PH2 NENB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XNE2 NENB NEN VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XLN NRH NRL NEN NENB VDD VSS saplow_clkgen_latch
* ---- REQUEST ----
* REQB falls as Y rises (track asked for) and rises once YD has fallen
* 2u/3u (6u in the series PMOS pair): REQB's rise is on the path from CLK's fall to
* ph2, and it drives XNA's and XRN's gates and XRI's rppd
XRQ Y YD TRKL REQB VDD VSS saplow_clkgen_oai21 wn=2u wp=3u
* REQ = !REQB & !REQB late: it falls with REQB's rise, so the hold starts without a
* delay, and rises an rppd-C delay after REQB's fall, so ph2 ends after CLK's rise,
* where the next stage reads the held output
XRI REQB REQL VDD VSS saplow_clkgen_rcdel r_l=22u c_w=5u
* minimum size: REQLB only ends REQ's low, the delayed edge
XRIB REQL REQLB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* 2u/6u: REQ's fall opens B's NOR (28u of gate) on the path to ph2
XRN REQB REQLB REQ VDD VSS saplow_clkgen_nor2 wn=2u wp=6u
* ---- NON-OVERLAP ----
* A = NOR(PH2', REQB), B = NOR(PH1', REQ), PH1', PH2' the loaded lines through rppd
* A passive delay keeps the loop's gain: gain stages here made the DC solution fail
* to converge
* The phase lines on the top PMOS: on the inner one, the fall of PH1' coupled through
* its gate-drain capacitance took P1D ~2 V below VSS
XNA P2D REQB A VDD VSS saplow_clkgen_nor2 wn=1u wp=6u
* B drives the ph2 line's two inverters: 4u/24u
XNB P1D REQ B VDD VSS saplow_clkgen_nor2 wn=4u wp=24u
* RPA, RPB ~400k pull to the hold state: without them ngspice's operating point failed
* to converge at -40 C (doc/notes/clkgen.md); 400k costs ~8 uA, 100k cost ~30 uA
XRPA A VSS VSS rppd w=0.5u l=768u b=0
XRPB B VDD VSS rppd w=0.5u l=768u b=0
XF1R PH1 P1D VSS rppd w=0.5u l=12u b=0
XF2R PH2 P2D VSS rppd w=0.5u l=6u b=0
* ---- PH1R WIDTH ----
* AR: A late by 140u of rppd on 38 fF, ph1r ~3.2 ns at tt
XAB A AB VDD VSS saplow_clkgen_inv wn=1u wp=3u
XRD AB AR A VDD VSS saplow_clkgen_rcdelr r_l=140u c_w=5u
XRS NRL AR RSTOPB VDD VSS saplow_clkgen_nand2 wn=1u wp=1.5u
* ---- PHASE GATES ----
* PH1E = Y & A; PH1 = YD & A; PH1R = Y & A & !(NR_L & AR); PH2 = B
XG1E Y A P1EN VDD VSS saplow_clkgen_nand2 wn=2u wp=3u
XG1 YD A P1N VDD VSS saplow_clkgen_nand2 wn=2u wp=3u
XG1R Y A RSTOPB P1RN VDD VSS saplow_clkgen_nand3 wn=3u wp=3u
* ---- DRIVERS ----
* big device on the edge that opens a switch; core gate loads at tt plus wires
* PH1 457+40 fF: N 12u, fall <= 0.3 ns (the lead is measured on it)
* PH1B 1535+40 fF: P 24u, S_IN's PMOS opens after S_FB
* PH1E, PH1EB, PH1R, PH1RB: both edges <= 150 ps at ss_hot
XD1 P1N PH1 PH1B VDD VSS saplow_clkgen_drv wn=12u wp=8u ngn=3 ngp=2 wnb=6u wpb=24u ngnb=2 ngpb=6
XD1E P1EN PH1E PH1EB VDD VSS saplow_clkgen_drv wn=6u wp=18u ngn=2 ngp=4 wnb=13u wpb=39u ngnb=3 ngpb=8
XD1R P1RN PH1R PH1RB VDD VSS saplow_clkgen_drv wn=6u wp=18u ngn=2 ngp=4 wnb=12u wpb=36u ngnb=3 ngpb=8
* PH2 101+40 fF, PH2B 276+40 fF, each two gates from B: the hold starts as B rises
* PH2 6u/18u; its N for a fast fall too, as PH2 also gates S_OR and the OTA reset
XG2 B P2N VDD VSS saplow_clkgen_inv wn=2u wp=6u
XD2A P2N PH2 VDD VSS saplow_clkgen_inv wn=6u wp=18u ngn=2 ngp=4
XD2C B PH2B VDD VSS saplow_clkgen_inv wn=4u wp=12u ngn=1 ngp=3
XTAIL B CB TRKHB PTS PTG VDD VSS saplow_clkgen_tail
.ends saplow_clkgen
