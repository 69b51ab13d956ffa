* ---------------------------------------------------------------------------
* whamult_preamp.spice  comparator preamplifier, resistor-loaded pair
* ---------------------------------------------------------------------------

.subckt whamult_preamp VDD VSS INP INN OP ON VBN EN

* ------------------------------------------------------------ enable buffer
XMenbn    ENB  EN   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1   $ minimum logic
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMenbp    ENB  EN   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMenin    ENI  ENB  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1   $ minimum logic
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMenip    ENI  ENB  VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ------------------------------------------------------------ tail gate switch
* The tail is switched at its gate, so no switch resistance sits in the
* current path and the pair keeps its headroom at 0.70 V input common mode.
XMgaten   VBN  ENI  GATE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1   $ carries no DC current
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMgatep   VBN  ENB  GATE VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1   $ carries no DC current
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMgateoff GATE ENB  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1   $ only holds the gate low
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ------------------------------------------------------------ tail
XMtail    TAIL GATE VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1      $ twice the W=4 L=2 bias diode, 20 uA
+ AD=2.32 AS=2.32 PD=16.58 PS=16.58

* ------------------------------------------------------------ input pair
XMinp     ON   INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=2 nf=1  $ 100 um^2 for 0.8 mV pair sigma, lvt for headroom
+ AD=14.5 AS=14.5 PD=100.58 PS=100.58
XMinn     OP   INN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=2 nf=1  $ 100 um^2 for 0.8 mV pair sigma, lvt for headroom
+ AD=14.5 AS=14.5 PD=100.58 PS=100.58

* ------------------------------------------------------------ loads
XRloadp   VDD  OP   VSS  sky130_fd_pr__res_high_po_0p69 l=178 mult=1   $ 85 kOhm, gain above 10 at ss_hot
XRloadn   VDD  ON   VSS  sky130_fd_pr__res_high_po_0p69 l=178 mult=1   $ 85 kOhm, output above 0.7 V at ss_cold

* ------------------------------------------------------------ wire loads (estimate)
CwINP     INP  VSS  5f
CwINN     INN  VSS  5f
CwOP      OP   VSS  4f
CwON      ON   VSS  4f
CwTAIL    TAIL VSS  3f
CwGATE    GATE VSS  2f

.ends whamult_preamp
