* ---------------------------------------------------------------------------
* whamult_cal_switch.spice  input gates and common-mode averagers
* ---------------------------------------------------------------------------

.subckt whamult_cal_switch VDD VSS XP XN YP YN GXP GXN GYP GYN YMID XMID CAL

* ---------------------------------------------------------------- CAL drivers
* Minimum NMOS, PMOS twice as wide to trip near mid-rail. The load is eight small gates.
XDN1   cal_n  CAL    VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP1   cal_n  CAL    VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26
XDN2   cal_p  cal_n  VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP2   cal_p  cal_n  VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26

* ---------------------------------------------------------------- series gates, on while CAL is low
* Both halves are low-threshold devices because a standard pair has a dead band near 1.05 V at
* ss, -40 C and 1.7 V. The PMOS is drawn at L = 0.5 um to keep its off leakage small at 125 C.
* x: 3/0.15 and 4/0.5 hold the pole on about 1 pF of quad gates above 30 MHz
XSNXP  GXP    cal_n  XP     VSS  sky130_fd_pr__nfet_01v8_lvt  W=3    L=0.15 nf=1 AD=0.87   AS=0.87   PD=6.58  PS=6.58
XSPXP  GXP    cal_p  XP     VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.5  nf=1 AD=1.16   AS=1.16   PD=8.58  PS=8.58
XSNXN  GXN    cal_n  XN     VSS  sky130_fd_pr__nfet_01v8_lvt  W=3    L=0.15 nf=1 AD=0.87   AS=0.87   PD=6.58  PS=6.58
XSPXN  GXN    cal_p  XN     VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.5  nf=1 AD=1.16   AS=1.16   PD=8.58  PS=8.58
* y: near-minimum devices on the small follower gates keep the injection low
XSNYP  GYP    cal_n  YP     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSPYP  GYP    cal_p  YP     VDD  sky130_fd_pr__pfet_01v8_lvt  W=1    L=0.5  nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSNYN  GYN    cal_n  YN     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSPYN  GYN    cal_p  YN     VDD  sky130_fd_pr__pfet_01v8_lvt  W=1    L=0.5  nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* ---------------------------------------------------------------- averagers
* 200 kOhm a leg keeps the differential pin load at 400 kOhm
XRXP   XP     XMID   VSS  sky130_fd_pr__res_high_po_0p35 l=200 mult=1
XRXN   XN     XMID   VSS  sky130_fd_pr__res_high_po_0p35 l=200 mult=1
XRYP   YP     YMID   VSS  sky130_fd_pr__res_high_po_0p35 l=200 mult=1
XRYN   YN     YMID   VSS  sky130_fd_pr__res_high_po_0p35 l=200 mult=1

* ---------------------------------------------------------------- shunt gates, on while CAL is high
* They only hold DC, and near-minimum devices keep the injection at CAL falling small.
XHNXP  GXP    cal_p  XMID   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XHPXP  GXP    cal_n  XMID   VDD  sky130_fd_pr__pfet_01v8_lvt  W=1    L=0.5  nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XHNXN  GXN    cal_p  XMID   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XHPXN  GXN    cal_n  XMID   VDD  sky130_fd_pr__pfet_01v8_lvt  W=1    L=0.5  nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XHNYP  GYP    cal_p  YMID   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XHPYP  GYP    cal_n  YMID   VDD  sky130_fd_pr__pfet_01v8_lvt  W=1    L=0.5  nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XHNYN  GYN    cal_p  YMID   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XHPYN  GYN    cal_n  YMID   VDD  sky130_fd_pr__pfet_01v8_lvt  W=1    L=0.5  nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* ---------------------------------------------------------------- wire loads (estimate)
CwGXP    GXP    VSS 10f
CwGXN    GXN    VSS 10f
CwGYP    GYP    VSS 5f
CwGYN    GYN    VSS 5f
CwXMID   XMID   VSS 5f
CwYMID   YMID   VSS 5f
Cwcal_n  cal_n  VSS 3f
Cwcal_p  cal_p  VSS 4f

.ends whamult_cal_switch
