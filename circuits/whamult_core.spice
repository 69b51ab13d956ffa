* ---------------------------------------------------------------------------
* whamult_core.spice  triode quad, followers, cascodes and output mirrors
* ---------------------------------------------------------------------------
* Drain A carries M1 + M3 and is mirrored to OUTP, so OUTP - OUTN grows with
* x*y. The K replica (MK) sees the quad's gate, source and drain levels, so
* VBPT scales with the quad's DC current over process and temperature. The
* DC return replica (MR) sits at the quad's sources SA and SB with its gates
* at XMID, so it carries a drain's common-mode current with its y-squared
* part. XPXA and XPXB return 70 % of that current between the two drain
* cascodes, so the mirrors and sinks carry little more than the signal and
* their standing current does not move with y. The return sources see about
* 1 V of VSD there, so they run in strong inversion at a low gm/I.

.subckt whamult_core VDD VSS GXP GXN GYP GYN YMID XMID OUTP OUTN VBP VBPC
+ VBPT

* triode quad
* W/L 7/8 a device, drawn as two 3.5 um halves for the common-centroid
* quad: K near 230 uA/V2 at tt keeps FS above 400 mV at ss_hot with
* R = 97k; long L for matching
XM1A DA GXP SA VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XM1B DA GXP SA VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XM2A DB GXN SA VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XM2B DB GXN SA VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XM3A DA GXN SB VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XM3B DA GXN SB VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XM4A DB GXP SB VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XM4B DB GXP SB VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58

* flipped voltage followers, SB follows GYP and SA follows GYN
* follower 11 uA (15 uA less the level-shift divider): sources near 0.3 V.
* The pair offset sets the x feedthrough, so the followers are 144 um2 and
* their sources 96 um2, for about 0.7 mV sigma on the pair. Both keep their
* W/L, because a wider follower lowers the quad's overdrive and raises FS.
XPFA FA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=4 nf=2 AD=3.48 AS=6.96 PD=24.58 PS=49.16
XMFA FA GYN SA VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=6 nf=4 AD=3.48 AS=5.22 PD=13.16 PS=19.74
* shunt carries 15 uA plus up to 70 uA of quad current with VDSAT near 0.1 V
XMSA SA GA VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2 AD=4.4 AS=4.4 PD=31 PS=31
XPFB FB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=4 nf=2 AD=3.48 AS=6.96 PD=24.58 PS=49.16
XMFB FB GYP SB VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=6 nf=4 AD=3.48 AS=5.22 PD=13.16 PS=19.74
XMSB SB GB VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2 AD=4.4 AS=4.4 PD=31 PS=31
* loop compensation at the high-impedance follower drains; 1.8 pF holds
* the loop near 30 MHz, below the pole of the follower sources
XCFA FA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
XCFB FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1

* follower level shift
* The shunt gate takes 0.7 of the drain level, which lifts the drain about
* 0.25 V and keeps the follower saturated at the top of the y swing at
* ff_hot. The 0.8 pF bypass restores unity loop gain well below the loop's
* unity-gain frequency.
XRUA FA GA VSS sky130_fd_pr__res_high_po_0p35 l=88 mult=1
XRLA GA VSS VSS sky130_fd_pr__res_high_po_0p35 l=205 mult=1
XCLA FA GA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
XRUB FB GB VSS sky130_fd_pr__res_high_po_0p35 l=88 mult=1
XRLB GB VSS VSS sky130_fd_pr__res_high_po_0p35 l=205 mult=1
XCLB FB GB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1

* drain cascodes
* The lower pair carries the whole drain current, so it keeps its gm against
* the quad's conductance. The DC return enters at QA and QB, and the upper
* pair carries the remaining 30 % at the lower pair's current density, so
* QA sits one VCU - VCN (near 0.2 V) above DA.
* W/L 40/0.5 at 30 uA: near weak inversion, gm 0.8 mS against 160 uS of quad
XMCA QA VCN DA VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
XMCB QB VCN DB VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
XMUA PA VCU QA VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 AD=1.74 AS=3.48 PD=12.58 PS=25.16
XMUB PB VCU QB VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 AD=1.74 AS=3.48 PD=12.58 PS=25.16

* mirrors, 1:1, cascoded on the output side
* The input diode has no cascode because at ff_hot its VSG (0.19 V) leaves
* no room for one. 400 um2 each for matching, VDSAT near 0.08 V
XPA PA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
XPOA YA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
* The cascode is a regular-VT device because its DIBL is far below the lvt
* device's, so YA moves 55 mV over the ff_cold swing instead of 110 mV.
* W/L 400 keeps VDSAT near 0.05 V at 19 uA.
XPCOA OUTP VBPC YA VDD sky130_fd_pr__pfet_01v8 W=400 L=1 nf=20 AD=58 AS=63.8 PD=405.8 PS=446.4
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
XPOB YB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 AD=32 AS=32 PD=204 PS=204
XPCOB OUTN VBPC YB VDD sky130_fd_pr__pfet_01v8 W=400 L=1 nf=20 AD=58 AS=63.8 PD=405.8 PS=446.4

* DC return between the drain cascodes
* 1.4 times the DC return replica diode by finger width: 70 % of each
* drain's common-mode current. Strong inversion (gm/I near 6 to 7.5) keeps
* their mismatch and drift out of the offset. L = 8 for matching and for a
* small current error between these sources at 1 V VSD and the replica
* diode at its VSG.
XPXA QA VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=70 L=8 nf=4 AD=10.15 AS=15.225 PD=71.16 PS=106.74
XPXB QB VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=70 L=8 nf=4 AD=10.15 AS=15.225 PD=71.16 PS=106.74

* replica follower from the y averager
XPFR FR VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=4 nf=2 AD=3.48 AS=6.96 PD=24.58 PS=49.16
XMFR FR YMID SR VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=6 nf=4 AD=3.48 AS=5.22 PD=13.16 PS=19.74
XMSR SR GR VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2 AD=4.4 AS=4.4 PD=31 PS=31
* the replica carries no quad current, so its shunt is slower and it needs
* twice the capacitance for the same margin
XCFR FR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
XCFS FR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
XRUR FR GR VSS sky130_fd_pr__res_high_po_0p35 l=88 mult=1
XRLR GR VSS VSS sky130_fd_pr__res_high_po_0p35 l=205 mult=1
XCLR FR GR sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1

* VCN replica
* 5 uA through R0 sets VDS0 = 0.15 V above the replica source, and through
* RU lifts VCU 0.2 V above VCN for the upper drain cascodes
XPCN VCU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XRU VCU VCN VSS sky130_fd_pr__res_high_po_0p35 l=40 mult=1
* same current density as the drain cascodes
XMCN VCN VCN RD VSS sky130_fd_pr__nfet_01v8_lvt W=6.7 L=0.5 nf=1 AD=1.943 AS=1.943 PD=13.98 PS=13.98
XR0 RD SR VSS sky130_fd_pr__res_high_po_0p35 l=29.2 mult=1

* K replica
* a copy of one quad device, in the same two halves, at the quad's levels
XMKA KD XMID SR VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XMKB KD XMID SR VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XMCK VBPT VCN KD VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 AD=3.2 AS=3.2 PD=22 PS=22
* VBPT feeds the load's CMFB tails and the trim DAC reference
* low density keeps the copies' VDSAT near 0.09 V at ss_cold
XPK VBPT VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=16 AD=23.2 AS=26.1 PD=174 PS=189

* DC return replica
* One quad half at each follower output, gates at XMID. The pair carries
* half a drain's common-mode current, y-squared part included, while the K
* replica at SR sees y = 0.
XMRA RR XMID SA VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
XMRB RR XMID SB VSS sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* Same current density as the drain cascodes. Its VDS is near 0.7 V against
* 0.2 V for XMCA, so RR sits about 7 mV above DA and the return takes about
* 72 % of each drain's current, not 70 % (design note 31).
XMCR VBPR VCN RR VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 AD=3.2 AS=3.2 PD=22 PS=22
* The diode's VSG reaches 1.0 V at sf, 1.7 V, -40 C, which leaves XMCR
* 0.15 V of VDS, so its overdrive can't be higher than here.
XPR VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=8 nf=4 AD=7.25 AS=10.875 PD=51.16 PS=76.74

.ends whamult_core
