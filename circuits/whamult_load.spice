* ---------------------------------------------------------------------------
* whamult_load.spice  resistive loads, common-mode feedback and sinks
* ---------------------------------------------------------------------------
* The pair is not degenerated. Its tails copy the core's K replica, but the
* quad's common-mode current still grows with y squared (about 5 uA at
* ss_cold), and a degenerated pair left 60 to 90 mV of common-mode error at
* the ends of the swing. The NG pole is held above the loop's unity gain by
* keeping the sinks at L = 5.

.subckt whamult_load VDD VSS OUTP OUTN VOCM VBPT

* loads and mid-point sense
* 93k sets FS above 400 mV at ss_hot and the 2 pF output pole above 500 kHz
XRLP OUTP VMID VSS sky130_fd_pr__res_high_po_0p69 l=196 mult=1
XRLN OUTN VMID VSS sky130_fd_pr__res_high_po_0p69 l=196 mult=1
* sense bypass, moves the VMID pole out of the common-mode loop
XCBP OUTP VMID sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1
XCBN OUTN VMID sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1

* CMFB pair
* each tail copies the replica diode 1:1
XPT1 S1 VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=16 AD=23.2 AS=26.1 PD=174 PS=189
XPT2 S1 VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=16 AD=23.2 AS=26.1 PD=174 PS=189
* weak inversion, VSG close to VT at 0.8 V input
XP1 D1 VMID S1 VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6  AD=8.7  AS=11.6 PD=66  PS=87
XP2 NG VOCM S1 VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6  AD=8.7  AS=11.6 PD=66  PS=87
* dummy diode keeps the two drains at one level
XND1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=5 nf=10 AD=14.5 AS=17.4 PD=110 PS=130
XND2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=5 nf=10 AD=14.5 AS=17.4 PD=110 PS=130

* output sinks, 0.7:1 from NG
* The sinks carry only the mirror's remaining DC current (about 10 uA at
* ss_cold). W/L 14 keeps VDSAT near 0.07 V at the bottom of the swing.
XNSP OUTP NG VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=5 nf=5 AD=11.6 AS=11.6 PD=84 PS=84
XNSN OUTN NG VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=5 nf=5 AD=11.6 AS=11.6 PD=84 PS=84

* wire loads (estimate)
CwVMID VMID VSS 15f
CwNG NG VSS 30f
CwS1 S1 VSS 20f
CwOUTP OUTP VSS 30f
CwOUTN OUTN VSS 30f
.ends whamult_load
