* ---------------------------------------------------------------------------
* whamult_core.spice  triode quad, followers, cascodes and output mirrors
* ---------------------------------------------------------------------------
* Drain A carries M1 + M3 and is mirrored to OUTP, so OUTP - OUTN grows with
* x*y. The K replica (MK) sees the quad's gate, source and drain levels, so
* VBPT scales with the quad's DC current over process and temperature.

.subckt whamult_core VDD VSS GXP GXN GYP GYN YMID XMID OUTP OUTN VBP VBPC
+ VBPT

* triode quad
* W/L 7/8: K near 230 uA/V2 at tt keeps FS above 400 mV at ss_hot with
* R = 100k; long L for matching
XM1 DA GXP SA VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=8 nf=1 AD=2.03 AS=2.03 PD=14.58 PS=14.58
XM2 DB GXN SA VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=8 nf=1 AD=2.03 AS=2.03 PD=14.58 PS=14.58
XM3 DA GXN SB VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=8 nf=1 AD=2.03 AS=2.03 PD=14.58 PS=14.58
XM4 DB GXP SB VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=8 nf=1 AD=2.03 AS=2.03 PD=14.58 PS=14.58

* flipped voltage followers, SB follows GYP and SA follows GYN
* follower 15 uA: VGS near 0.69 V puts the sources near 0.31 V; 64 um2
* keeps the pair offset, which sets the x feedthrough, near 1 mV sigma
XPFA FA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=1 AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMFA FA GYN SA VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 AD=2.6 AS=2.6 PD=19 PS=19
* shunt carries 15 uA plus up to 70 uA of quad current with VDSAT near 0.1 V
XMSA SA FA VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2 AD=4.4 AS=4.4 PD=31 PS=31
XPFB FB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=1 AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMFB FB GYP SB VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 AD=2.6 AS=2.6 PD=19 PS=19
XMSB SB FB VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2 AD=4.4 AS=4.4 PD=31 PS=31
* loop compensation at the high-impedance follower drains; 1.8 pF holds
* the loop near 30 MHz, below the pole of the follower sources
XCFA FA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
XCFB FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1

* drain cascodes
* W/L 40/0.5 at 30 uA: near weak inversion, gm 0.8 mS against 160 uS of quad
XMCA PA VCN DA VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
XMCB PB VCN DB VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 AD=6.4 AS=6.4 PD=42 PS=42

* wide-swing cascoded mirrors, 1:1
* 400 um2 each for matching, VDSAT near 0.1 V for the output swing
XPA XA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
XPCA PA VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 nf=4 AD=8 AS=8 PD=52 PS=52
XPOA YA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
XPCOA OUTP VBPC YA VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 nf=4 AD=8 AS=8 PD=52 PS=52
XPB XB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
XPCB PB VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 nf=4 AD=8 AS=8 PD=52 PS=52
XPOB YB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
XPCOB OUTN VBPC YB VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 nf=4 AD=8 AS=8 PD=52 PS=52

* replica follower from the y averager
XPFR FR VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=1 AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMFR FR YMID SR VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 AD=2.6 AS=2.6 PD=19 PS=19
XMSR SR FR VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2 AD=4.4 AS=4.4 PD=31 PS=31
XCFR FR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1

* VCN replica
* 5 uA through R0 sets VDS0 = 0.15 V above the replica source
XPCN VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* same current density as the drain cascodes
XMCN VCN VCN RD VSS sky130_fd_pr__nfet_01v8_lvt W=6.7 L=0.5 nf=1 AD=1.943 AS=1.943 PD=13.98 PS=13.98
XR0 RD SR VSS sky130_fd_pr__res_high_po_0p35 l=29.2 mult=1

* K replica
* a copy of one quad device at the quad's levels carries half of drain A
XMK KD XMID SR VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=8 nf=1 AD=2.03 AS=2.03 PD=14.58 PS=14.58
XMCK VBPT VCN KD VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 AD=3.2 AS=3.2 PD=22 PS=22
* VBPT feeds the load's CMFB tails, W 40 each, so each tail carries a
* quarter of drain A; low density leaves the tails 0.15 V at ss_cold
XPK VBPT VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=8 AD=12.8 AS=12.8 PD=85 PS=85

.ends whamult_core
