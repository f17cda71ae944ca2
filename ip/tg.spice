* saplow_tg: CMOS transmission gate (sg13_hv), the switch of the Saplow sampling core.
* Ports: A B = switched terminals; G = NMOS gate (switch closed when G is high),
*        GB = PMOS gate (its complement); VDD, VSS = PMOS n-well and NMOS bulk.
* Parameters: wn, wp = total widths; lnmos, lpmos = lengths (kit minimum 0.45u / 0.40u);
*             ngn, ngp = finger counts, EVEN numbers only (the area rule below assumes it).
*
* Junction-area rule (used for every MOS of the core): diffusion strips extend e = 0.6u
* from the gate. With an even finger count ng and finger width wf = w/ng, terminal A sits
* on the ng/2 inner strips (each shared by two fingers) and terminal B on the two outer
* strips plus the ng/2-1 remaining inner ones:
*   A: area = (ng/2)*wf*e          perimeter = ng*(wf+e)
*   B: area = (ng/2+1)*wf*e        perimeter = (ng+2)*(wf+e)
* so A, the side with less junction, goes on the more sensitive node. The perimeters
* include the gate edge, as the kit's own defaults do.
.subckt saplow_tg A B G GB VDD VSS wn=4u wp=8u lnmos=0.45u lpmos=0.4u ngn=2 ngp=2
.param ext=0.6u
XN A G B VSS sg13_hv_nmos w={wn} l={lnmos} ng={ngn}
+ ad={ngn/2*wn/ngn*ext} pd={ngn*(wn/ngn+ext)} as={(ngn/2+1)*wn/ngn*ext} ps={(ngn+2)*(wn/ngn+ext)}
XP A GB B VDD sg13_hv_pmos w={wp} l={lpmos} ng={ngp}
+ ad={ngp/2*wp/ngp*ext} pd={ngp*(wp/ngp+ext)} as={(ngp/2+1)*wp/ngp*ext} ps={(ngp+2)*(wp/ngp+ext)}
.ends saplow_tg
