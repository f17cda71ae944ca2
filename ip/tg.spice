* saplow_tg: CMOS transmission gate
* ngn, ngp even only: A takes the ng/2 inner strips (less junction, for the sensitive
* node), B the outer ones; strips 0.6u, perimeters include the gate edge
.subckt saplow_tg A B G GB VDD VSS wn=4u wp=8u lnmos=0.45u lpmos=0.4u ngn=2 ngp=2
.param ext=0.6u
XN A G B VSS sg13_hv_nmos w={wn} l={lnmos} ng={ngn}
+ ad={ngn/2*wn/ngn*ext} pd={ngn*(wn/ngn+ext)} as={(ngn/2+1)*wn/ngn*ext} ps={(ngn+2)*(wn/ngn+ext)}
XP A GB B VDD sg13_hv_pmos w={wp} l={lpmos} ng={ngp}
+ ad={ngp/2*wp/ngp*ext} pd={ngp*(wp/ngp+ext)} as={(ngp/2+1)*wp/ngp*ext} ps={(ngp+2)*(wp/ngp+ext)}
.ends saplow_tg
