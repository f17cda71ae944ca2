* saplow_clkgen: non-overlapping clock generator of the Saplow track-and-hold (sg13_hv).
*
* Ports: VDD VSS   3.0-3.6 V supply of the phases and of all logic after the shifters
*        DVDD      1.08-1.32 V supply of the inputs' domain (CLK, TRK, NR_EN)
*        CLK       DVDD-level clock, high = track (40 MS/s: T = 25 ns)
*        TRK       DVDD-level: 0 stops tracking from the next CLK rise (ph1 low, ph2 high)
*        NR_EN     DVDD-level: 0 keeps PH1R high for the whole track (S_BY closed)
*        PH1 PH1B  track (S_IN), ~12 ns           PH2 PH2B  hold (S_FL, S_YS), ~12 ns
*        PH1E PH1EB ph1 that falls 0.3-0.5 ns before PH1 (S_FB: the sampling edge)
*        PH1R PH1RB the first 2.5-4 ns of ph1 (S_BY), or all of ph1 when NR_EN = 0
*
* Signal flow (all after the CLK shifter at VDD levels):
*   CLK -> LS -> CLKH -> taps CA (early), CB (4 inverters later), CC (2 more)
*   TRK -> LS -> latch, transparent only while CA and CC are both low; since CB is
*     low for all of that window plus the latch's delay, TRK_L never changes while CB
*     is high, so REQ = CB & TRK_L has no runt (review finding L4).
*   NR_EN -> LS -> latch, transparent only while PH2 is high (A2, AD low), so NR_L
*     never changes while PH1R's gate is open.
*   A  = NOR(!REQ, PH2')   ph1 request; PH2' = the PH2 line through 10k of rppd (gap)
*   B  = NOR(REQ, PH1')    ph2 request; PH1' = the PH1 line through 10k of rppd (gap)
*   AB = !A; A2 = AB through 7 inverters (early path)
*   AD = AB through an rppd-C delay (sensed, 2 inverters): the ph1e lead, ~0.4 ns
*   AR = AB through an rppd-C delay of ~3.5 ns, recharged while A is low
*   PH1  = AD;  PH1E = A2 & AD (rises with PH1, falls the lead earlier);
*   PH1R = A2 & AD & !(NR_L & AR);  PH2  = B
* Edges (10-90%, every corner and crossing): PH1E/PH1EB <= 150 ps (S_FB: the sampling
* edge) and PH1R/PH1RB <= 150 ps (S_BY). PH1/PH1B and PH2/PH2B are relaxed to <= 1.2 ns:
* S_IN opens after S_FB and its edge does not reach the sample; PH1's fall stays
* <= 0.3 ns, since the lead is measured on it; S_IN's first turn-off (PH1 leaving 90%,
* PH1B leaving 10%) comes after S_FB is fully open (clkgen's t_order_ns > 0); the gaps
* are measured on the loaded lines, PH1/PH2 at 10% and the PMOS lines PH1B/PH2B at 90%
* (t_gap_b_ns); S_FL's edge only starts the hold, judged by the settling row. Slow
* rises of PH1 and PH2B and a slow fall of PH1B only delay a switch's closing; PH2's
* fall is kept fast, since PH2 also drives S_OR's and the OTA reset's PMOS gates.
* The drivers are skewed to match: big device on the edge that opens a switch.
* Supply current (clkgen bench, real core loads, tt): 0.50 mA (1.66 mW in the whole-
* circuit power bench at tt), of which the phase lines' gate charge takes ~0.2 mA
* (doc/notes/clkgen.md).
* The delays that set the lead and the ph1r width are rppd-C (RC varies -19%/+21%
* over the kit's bcs/wcs corners, where inverter chains vary ~2x); the gaps need only
* a minimum, so gate delays set them.
*
* Junction areas (every MOS): diffusion strips reach e = 0.6u from the gate; with ng
* fingers of width w/ng the drain takes floor((ng+1)/2) strips and the source
* floor(ng/2)+1; each strip has area (w/ng)*e and perimeter 2*(w/ng+e) (e = ext).

* ---- Leaf cells ----------------------------------------------------------------------
* Inverter. VP/VN are the rails; the PMOS n-well sits on VP.
.subckt saplow_clkgen_inv IN OUT VP VN wn=1u wp=3u ngn=1 ngp=1 lnm=0.45u lpm=0.4u
.param ext=0.6u
XMN OUT IN VN VN sg13_hv_nmos w={wn} l={lnm} ng={ngn}
+ ad={floor((ngn+1)/2)*wn/ngn*ext} pd={floor((ngn+1)/2)*2*(wn/ngn+ext)}
+ as={(floor(ngn/2)+1)*wn/ngn*ext} ps={(floor(ngn/2)+1)*2*(wn/ngn+ext)}
XMP OUT IN VP VP sg13_hv_pmos w={wp} l={lpm} ng={ngp}
+ ad={floor((ngp+1)/2)*wp/ngp*ext} pd={floor((ngp+1)/2)*2*(wp/ngp+ext)}
+ as={(floor(ngp/2)+1)*wp/ngp*ext} ps={(floor(ngp/2)+1)*2*(wp/ngp+ext)}
.ends saplow_clkgen_inv

* 2-input NAND: series NMOS twice the inverter's width, so its pull-down matches.
.subckt saplow_clkgen_nand2 A B OUT VP VN wn=2u wp=3u
.param ext=0.6u
XMN1 OUT A M VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN2 M B VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMP1 OUT A VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP2 OUT B VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
.ends saplow_clkgen_nand2

* 3-input NAND (PH1R's gate).
.subckt saplow_clkgen_nand3 A B C OUT VP VN wn=3u wp=3u
.param ext=0.6u
XMN1 OUT A M1 VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN2 M1 B M2 VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN3 M2 C VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMP1 OUT A VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP2 OUT B VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP3 OUT C VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
.ends saplow_clkgen_nand3

* 2-input NOR: series PMOS twice the inverter's width (6u: the PMOS is ~3x weaker).
.subckt saplow_clkgen_nor2 A B OUT VP VN wn=1u wp=6u
.param ext=0.6u
XMN1 OUT A VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMN2 OUT B VN VN sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*ext} pd={2*(wn+ext)} as={wn*ext} ps={2*(wn+ext)}
XMP1 M A VP VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
XMP2 OUT B M VP sg13_hv_pmos w={wp} l=0.4u ng=1 ad={wp*ext} pd={2*(wp+ext)} as={wp*ext} ps={2*(wp+ext)}
.ends saplow_clkgen_nor2

* rppd-C delay: the driving gate charges C through R and a small inverter senses the
* ramp: OUT = !IN, delayed by ~R*C*ln(2) (sense threshold ~VDD/2) plus the sense
* inverter's own small delay. r_l: rppd length at w = 0.5u (~260 Ohm/sq plus heads);
* c_w: cap_cmim side (square, 1.5 fF/um2). The sense inverter's gate (~2 fF) is small
* against C, so the delay follows the kit's R and C (-19%/+21% over bcs/wcs) rather
* than the MOS corners.
.subckt saplow_clkgen_rcdel IN OUT VP VN r_l=10u c_w=5u
XR IN N2 VN rppd w=0.5u l={r_l} b=0
XC N2 VN cap_cmim w={c_w} l={c_w}
XS N2 OUT VP VN saplow_clkgen_inv wn=0.6u wp=1.8u
.ends saplow_clkgen_rcdel

* The same delay with a reset: MPR (gate RB) recharges C to VP at once while RB is low,
* so each delay starts from the same full charge however long the gate idled (without
* it ph1r was 0.4 ns longer after a period without track).
.subckt saplow_clkgen_rcdelr IN OUT RB VP VN r_l=10u c_w=5u
.param ext=0.6u
XR IN N2 VN rppd w=0.5u l={r_l} b=0
XC N2 VN cap_cmim w={c_w} l={c_w}
XMPR N2 RB VP VP sg13_hv_pmos w=1u l=0.4u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XS N2 OUT VP VN saplow_clkgen_inv wn=0.6u wp=1.8u
.ends saplow_clkgen_rcdelr

* Contention-free level shifter, DVDD -> VDD (current-mirror type).
* Rising IN: MN1 (over MNA, armed while OUT is low) pulls X down; the PMOS mirror
*   MP1:MP2 (1:4) charges Y; MN2 is off (INB low), so nothing fights the mirror. Once
*   Y has flipped the inverter, YB falls and MNA cuts the mirror's current: no static
*   current. The weak keeper MPK (gate YB) then holds Y high.
* Falling IN: INB rises, MN2 pulls Y down against only the keeper (L = 4u, W = 0.5u:
*   ~1/10 of MN2 at ss, -40 C, DVDD 1.08 V, VDD 3.6 V) and MP2, whose gate X has risen
*   back through the diode MP1.
* Sizing case: ss, -40 C, DVDD 1.08 V (0.2-0.3 V of overdrive on MN1/MN2: ~240 uA per
* 10u at Vgs = 1.08 V there), VDD 3.6 V (strongest PMOS against MN2).
* OUT = Y buffered (same polarity), OUTB its complement.
.subckt saplow_clkgen_ls IN OUT OUTB VDD DVDD VSS wn1=8u wn2=8u
.param ext=0.6u
* DVDD-domain inverter for INB (hv devices; PMOS 3x for the weak hv PMOS at 1.08 V)
XI IN INB DVDD VSS saplow_clkgen_inv wn=1u wp=4u
XMNA XA YB VSS VSS sg13_hv_nmos w={wn1} l=0.45u ng=2
+ ad={wn1/2*ext} pd={2*(wn1/2+ext)} as={wn1*ext} ps={4*(wn1/2+ext)}
XMN1 X IN XA VSS sg13_hv_nmos w={wn1} l=0.45u ng=2
+ ad={wn1/2*ext} pd={2*(wn1/2+ext)} as={wn1*ext} ps={4*(wn1/2+ext)}
* RX holds X at VDD while MN1 is off (MP2 firmly off; X defined in DC); ~50k, it adds
* ~16 uA only while the mirror conducts.
XRX X VDD VSS rppd w=0.5u l=96u b=0
XMP1 X X VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad={2u*ext} pd={2*(2u+ext)} as={2u*ext} ps={2*(2u+ext)}
XMP2 Y X VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 ad={4u*ext} pd={2*(4u+ext)} as={8u*ext} ps={4*(4u+ext)}
XMN2 Y INB VSS VSS sg13_hv_nmos w={wn2} l=0.45u ng=2
+ ad={wn2/2*ext} pd={2*(wn2/2+ext)} as={wn2*ext} ps={4*(wn2/2+ext)}
XMPK Y YB VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ad={0.5u*ext} pd={2*(0.5u+ext)} as={0.5u*ext} ps={2*(0.5u+ext)}
XIY Y YB VDD VSS saplow_clkgen_inv wn=1u wp=3u
* output buffers at minimum size: each drives one logic gate
XIO YB OUT VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XIOB OUT OUTB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
.ends saplow_clkgen_ls

* Latch, transparent while EN = 1 (ENB its complement): clocked-inverter input stage
* and clocked-inverter keeper; Q = D.
.subckt saplow_clkgen_latch D Q EN ENB VP VN
.param ext=0.6u
* input clocked inverter D -> QB (on when EN = 1)
XN1 N1 D VN VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XN2 QB EN N1 VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XP1 P1 D VP VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
XP2 QB ENB P1 VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
* keeper clocked inverter Q -> QB (on when EN = 0)
XN3 N3 Q VN VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XN4 QB ENB N3 VN sg13_hv_nmos w=1u l=0.45u ng=1 ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XP3 P3 Q VP VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
XP4 QB EN P3 VP sg13_hv_pmos w=3u l=0.4u ng=1 ad={3u*ext} pd={2*(3u+ext)} as={3u*ext} ps={2*(3u+ext)}
XQ QB Q VP VN saplow_clkgen_inv wn=1u wp=3u
.ends saplow_clkgen_latch

* Output driver pair from an active-low internal node NB: OUT = !NB after three
* stages (A1, A2, A3), OUTB = NB after two (B1, B2). Each final is sized for its own
* line and edge: wn/wp (OUT) and wnb/wpb (OUTB), fingers ng* of <= 5u. Each pre-driver
* has a quarter of the gate width it drives (fanout 4), split 1:3 N:P; A1 at least
* 0.5u/1.5u (minimum logic inverter).
.subckt saplow_clkgen_drv NB OUT OUTB VP VN wn=4u wp=12u ngn=1 ngp=3 wnb=4u wpb=12u
+ ngnb=1 ngpb=3
XA1 NB A1 VP VN saplow_clkgen_inv wn={max(0.5u,(wn+wp)/64)} wp={max(1.5u,3*(wn+wp)/64)}
XA2 A1 A2 VP VN saplow_clkgen_inv wn={(wn+wp)/16} wp={3*(wn+wp)/16} ngn=1 ngp={max(1,floor(3*(wn+wp)/16/5u+0.99))}
XA3 A2 OUT VP VN saplow_clkgen_inv wn={wn} wp={wp} ngn={ngn} ngp={ngp}
XB1 NB B1 VP VN saplow_clkgen_inv wn={(wnb+wpb)/16} wp={3*(wnb+wpb)/16} ngn=1 ngp={max(1,floor(3*(wnb+wpb)/16/5u+0.99))}
XB2 B1 OUTB VP VN saplow_clkgen_inv wn={wnb} wp={wpb} ngn={ngnb} ngp={ngpb}
.ends saplow_clkgen_drv

* ---- The clock generator ---------------------------------------------------------------
.subckt saplow_clkgen VDD VSS DVDD CLK TRK NR_EN PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B
* Logic at minimum size (0.5u/1.5u, PMOS 3x for the ~3x weaker hv PMOS) wherever no
* load needs more: only the timing paths below keep larger devices.
* level shifters: CLK sized for ss, -40 C, DVDD 1.08 V, VDD 3.6 V; TRK, NR_EN are slow
XLSC CLK CLKH CLKHB VDD DVDD VSS saplow_clkgen_ls wn1=8u wn2=8u
XLST TRK TRKH TRKHB VDD DVDD VSS saplow_clkgen_ls wn1=4u wn2=4u
XLSN NR_EN NRH NRHB VDD DVDD VSS saplow_clkgen_ls wn1=4u wn2=4u
* clock taps: CA, then CB 4 inverters later, CC 2 after CB; minimum inverters (each
* drives one or two minimum gates; the latch window needs only their order)
XT1 CLKH T1 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT2 T1 CA VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT3 CA T3 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT4 T3 T4 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT5 T4 T5 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT6 T5 CB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT7 CB T7 VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XT8 T7 CC VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* latch window: EN = NOR(CA, CC) (both low), ENB its complement
XWN CA CC LEN VDD VSS saplow_clkgen_nor2 wn=0.5u wp=3u
* (minimum NOR: series PMOS 2 x 1.5u; it drives XWI and two latch gates)
XWI LEN LENB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XLT TRKH TRKL LEN LENB VDD VSS saplow_clkgen_latch
* NR_EN acts through PH1R's gate, whose other inputs (A2, AD) fall well after CB: its
* latch is transparent only while PH2 itself is high (so A2, AD are low) and closes
* when PH2 falls, before A can rise. (With the CLK window, NR_EN falling as CLK fell
* let PH1R re-open for 0.17 ns at the end of ph1: a runt.)
XNE1 PH2 NENB VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XNE2 NENB NEN VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* (minimum: each drives two latch gates)
XLN NRH NRL NEN NENB VDD VSS saplow_clkgen_latch
* request: REQB = NAND(CB, TRK_L), REQ = !REQB
* (minimum NAND: series NMOS 2 x 0.5u; REQ/REQB each drive one 1u/6u NOR input)
XRQ CB TRKL REQB VDD VSS saplow_clkgen_nand2 wn=1u wp=1.5u
XRI REQB REQ VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
* non-overlap: A = NOR(REQB, PH2'), B = NOR(REQ, PH1'). PH1', PH2' are the loaded
* outputs themselves through 10k of rppd into the NOR's gates (~15 fF): the gap is
* that low-pass, the NOR, the NAND and the driver. A passive delay keeps
* the loop's gain (and ngspice's operating point) as it is; gain stages here made the
* DC solution fail to converge.
* NOR 1u/6u (half the earlier 2u/12u): A drives AB (10u of gate), B the 1u/1.5u NAND
* XG2 and XNE1; the pulls are 400k, so they load A and B with < 10 uA.
XNA REQB P2D A VDD VSS saplow_clkgen_nor2 wn=1u wp=6u
XNB REQ P1D B VDD VSS saplow_clkgen_nor2 wn=1u wp=6u
* RPA, RPB (~400k each, 768u of rppd) pull the pair to its hold state (A low, B high):
* the state that CLK low forces anyway. Without them ngspice's operating point of this
* loop of gain stages failed to converge at -40 C (doc/notes/clkgen.md); at 100k they
* cost ~30 uA, at 400k ~8 uA (the operating point still converges at every corner run).
XRPA A VSS VSS rppd w=0.5u l=768u b=0
XRPB B VDD VSS rppd w=0.5u l=768u b=0
XF1R PH1 P1D VSS rppd w=0.5u l=19u b=0
XF2R PH2 P2D VSS rppd w=0.5u l=19u b=0
* AB = !A drives both rppd-C delays and the early path A2 = AB through 7 inverters:
*   AD = A after R_l*C_l, sensed, then 2 inverters: the ph1e lead is t(AD) - t(A2),
*        R*C plus the sense inverter less five inverters. The inverters' share is
*        made slightly negative so that it offsets part of the kit's R*C spread:
*        slow MOS (more inverter delay) comes with wcs R and C (more R*C).
*   AR = A after R_r*C_r (~3.5 ns, from a full charge): ph1r ends at AR's rise
XAB A AB VDD VSS saplow_clkgen_inv wn=2u wp=8u
XA2 AB A2X VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA3 A2X A2Y VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA4 A2Y A2Z VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA5 A2Z A2W VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA6 A2W A2V VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA7 A2V A2U VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XA8 A2U A2 VDD VSS saplow_clkgen_inv wn=1.5u wp=4.5u
* (A2..A7 minimum; XA8 drives the 2u/3u NAND2 and 3u/3u NAND3, 11u of gate)
* r_l 31.7u (13 ps per um, ~0.46 ns at tt): the lowest lead is slow MOS with the low
* rppd and cap_cmim corners (ss, 85 C, 3.0 V, bcs), where 26.7u gave 0.258 ns; the
* highest fast MOS with the high ones (ff, -40 C, 3.6 V, wcs)
XLD AB ADS VDD VSS saplow_clkgen_rcdel r_l=31.7u c_w=5u
XLD1 ADS ADX VDD VSS saplow_clkgen_inv wn=0.5u wp=1.5u
XLD2 ADX AD VDD VSS saplow_clkgen_inv wn=2u wp=6u
* (LD2 drives the three phase NANDs, 21u of gate: fanout 2.6)
* AR: C 5u x 5u (38 fF, from 7.3u: half the charge per period), R 186u (~96k) for
* ph1r ~3.2 ns at tt. PH1R starts with AD, so the longer lead above shortened ph1r:
* 178u left 2.49 ns at ff_cold
XRD AB AR A VDD VSS saplow_clkgen_rcdelr r_l=186u c_w=5u
XRS NRL AR RSTOPB VDD VSS saplow_clkgen_nand2 wn=1u wp=1.5u
* (minimum NAND: drives one NAND3 input)
* phase gates (active low), matched: NAND2 for PH1E, PH1, PH2; NAND3 for PH1R. Sized
* to their drivers' first stages (12-15u of gate for PH1E/PH1/PH1R, 6u for PH2)
*   PH1 = AD;  PH1E = A2 & AD;  PH1R = A2 & AD & !(NR_L & AR);  PH2 = B
XG1E A2 AD P1EN VDD VSS saplow_clkgen_nand2 wn=2u wp=3u
XG1 AD AD P1N VDD VSS saplow_clkgen_nand2 wn=2u wp=3u
XG1R A2 AD RSTOPB P1RN VDD VSS saplow_clkgen_nand3 wn=3u wp=3u
XG2 B B P2N VDD VSS saplow_clkgen_nand2 wn=1u wp=1.5u
* drivers, for the real loads (core gates at tt in track plus the top's wire loads):
*   PH1  457+40 fF: N 12u for a <= 0.3 ns fall (the lead's edge, S_IN's NMOS opens);
*        P 8u, a slow rise (S_IN closing at track start, ~0.6 ns)
*   PH1B 1535+40 fF: P 24u for the rise that opens S_IN's PMOS (~0.5 ns, after S_FB);
*        N 6u, a slow fall (S_IN closing, ~0.8 ns tt, <= 1.2 ns)
*   PH1E 6+30 fF: 6u/18u; PH1EB 127+30 fF: 13u/39u, both edges <= 150 ps at ss_hot
*   PH1R 5+30 fF: 6u/18u; PH1RB 59+30 fF: 12u/36u, both edges <= 150 ps at ss_hot
*   PH2  101+40 fF: N 6u for a fast fall (<= 0.3 ns): PH2 is also the PMOS gate of
*        S_OR and of the OTA's reset, so its fall ends the hold; with a 0.66 ns fall
*        (2u, ss_hot) S_OR and the reset began to move the held output ~0.5 ns before
*        PH2's 50% point (sfdr at ss_hot). P 6u, a slow rise (S_FL closing).
*   PH2B 276+40 fF: 4u/12u (edges ~0.45 ns tt, <= 1.2 ns; its rise closes S_OR)
XD1 P1N PH1 PH1B VDD VSS saplow_clkgen_drv wn=12u wp=8u ngn=3 ngp=2 wnb=6u wpb=24u ngnb=2 ngpb=6
XD1E P1EN PH1E PH1EB VDD VSS saplow_clkgen_drv wn=6u wp=18u ngn=2 ngp=4 wnb=13u wpb=39u ngnb=3 ngpb=8
XD1R P1RN PH1R PH1RB VDD VSS saplow_clkgen_drv wn=6u wp=18u ngn=2 ngp=4 wnb=12u wpb=36u ngnb=3 ngpb=8
XD2 P2N PH2 PH2B VDD VSS saplow_clkgen_drv wn=6u wp=6u ngn=2 ngp=2 wnb=4u wpb=12u ngnb=1 ngpb=3
.ends saplow_clkgen
