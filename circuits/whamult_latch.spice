* ---------------------------------------------------------------------------
* whamult_latch.spice  StrongARM latch with SR hold and buffer
* ---------------------------------------------------------------------------

.subckt whamult_latch VDD VSS OP ON CLK COMP EN

* ------------------------------------------------------------ input inverters
XMclkbn            CLKB    CLK     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15  nf=1   $ minimum logic
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMclkbp            CLKB    CLK     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMenbn             ENB     EN      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15  nf=1   $ minimum logic
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMenbp             ENB     EN      VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMenin             ENI     ENB     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15  nf=1   $ minimum logic
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMenip             ENI     ENB     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ------------------------------------------------------------ evaluate clock
* EVAL is EN and not CLK
XMevalbn1          EVALB   ENI     EVALMID VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.15  nf=1   $ doubled, two in series
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMevalbn2          EVALMID CLKB    VSS     VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.15  nf=1   $ doubled, two in series
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMevalbp1          EVALB   ENI     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ as the inverter
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMevalbp2          EVALB   CLKB    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ as the inverter
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMevaln            EVAL    EVALB   VSS     VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.15  nf=1   $ drives tail and four precharge gates
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMevalp            EVAL    EVALB   VDD     VDD  sky130_fd_pr__pfet_01v8     W=4    L=0.15  nf=1   $ drives tail and four precharge gates
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58

* ------------------------------------------------------------ StrongARM core
XMtail             TAIL    EVAL    VSS     VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.15  nf=1   $ fast start of regeneration
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMinp              DRAINP  OP      TAIL    VSS  sky130_fd_pr__nfet_01v8_lvt W=16   L=1     nf=1   $ 16 um^2, offset divided by preamp gain
+ AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMinn              DRAINN  ON      TAIL    VSS  sky130_fd_pr__nfet_01v8_lvt W=16   L=1     nf=1   $ 16 um^2, offset divided by preamp gain
+ AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMcrossnset        SETN    RESETN  DRAINP  VSS  sky130_fd_pr__nfet_01v8     W=4    L=0.5   nf=1   $ 2 um^2 for matching
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMcrossnreset      RESETN  SETN    DRAINN  VSS  sky130_fd_pr__nfet_01v8     W=4    L=0.5   nf=1   $ 2 um^2 for matching
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMcrosspset        SETN    RESETN  VDD     VDD  sky130_fd_pr__pfet_01v8     W=4    L=0.5   nf=1   $ 2 um^2 for matching
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMcrosspreset      RESETN  SETN    VDD     VDD  sky130_fd_pr__pfet_01v8     W=4    L=0.5   nf=1   $ 2 um^2 for matching
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58

* ------------------------------------------------------------ precharge
XMprechargeset     SETN    EVAL    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15  nf=1   $ resets well within half a period
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMprechargereset   RESETN  EVAL    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15  nf=1   $ resets well within half a period
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMprechargedrainp  DRAINP  EVAL    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15  nf=1   $ clears the pair drains
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMprechargedrainn  DRAINN  EVAL    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15  nf=1   $ clears the pair drains
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ------------------------------------------------------------ output isolation
* Equal inverters load the two latch outputs. Driving the NAND pair directly
* loads each side by a capacitance that depends on the held state, and the
* comparator then shows about 2 mV of hysteresis.
XMsetn             SET     SETN    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15  nf=1   $ light, equal load on the latch
+ AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMsetp             SET     SETN    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15  nf=1   $ light, equal load on the latch
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMresetn           RESET   RESETN  VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15  nf=1   $ light, equal load on the latch
+ AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMresetp           RESET   RESETN  VDD     VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15  nf=1   $ light, equal load on the latch
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMsetbn            SETB    SET     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15  nf=1   $ drives one NAND input
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMsetbp            SETB    SET     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMresetbn          RESETB  RESET   VSS     VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15  nf=1   $ drives one NAND input
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMresetbp          RESETB  RESET   VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ------------------------------------------------------------ SR hold
* The NAND pair keeps the last decision while both latch outputs sit high in
* precharge. EN low forces QB high, which sets COMP low.
XMqn1              Q       SETB    QMID    VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.15  nf=1   $ doubled, two in series
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMqn2              QMID    QB      VSS     VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.15  nf=1   $ doubled, two in series
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMqp1              Q       SETB    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ as the inverter
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMqp2              Q       QB      VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ as the inverter
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMqbn1             QB      RESETB  QBMID   VSS  sky130_fd_pr__nfet_01v8     W=3    L=0.15  nf=1   $ tripled, three in series
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMqbn2             QBMID   Q       QBLOW   VSS  sky130_fd_pr__nfet_01v8     W=3    L=0.15  nf=1   $ tripled, three in series
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMqbn3             QBLOW   ENI     VSS     VSS  sky130_fd_pr__nfet_01v8     W=3    L=0.15  nf=1   $ tripled, three in series
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMqbp1             QB      RESETB  VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ as the inverter
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMqbp2             QB      Q       VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ as the inverter
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMqbp3             QB      ENI     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ as the inverter
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ------------------------------------------------------------ output buffer
XMcompn            COMP    QB      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15  nf=1   $ drives a digital input and its wire
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMcompp            COMP    QB      VDD     VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15  nf=1   $ twice n for mobility
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ------------------------------------------------------------ wire loads (estimate)
CwEVAL    EVAL    VSS  3f
CwCLKB    CLKB    VSS  1f
CwSETN    SETN    VSS  1f
CwRESETN  RESETN  VSS  1f
CwQ       Q       VSS  1f
CwQB      QB      VSS  1f
CwCOMP    COMP    VSS  5f

.ends whamult_latch
