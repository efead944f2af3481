* farrail error amplifier
* INP (FB) feeds the pull-down side and INN (VREF) the pull-up side, so OUT rises with INP.

.subckt farrail_ea VIN VSS INP INN OUT IBIAS PBIAS FOOT PMIR DIP DIN

* bias mirror, opened through FOOT in power-down
XMB IBIAS IBIAS FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR PBIAS IBIAS FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail mirror
* 1 uA units; five in the diode and four in the tail give I_t = 4 uA
XMPR1 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR2 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR3 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR4 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR5 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, ABBA halves
* lvt for the tail window; W = 40 a side at 2 uA sits near gm/Id = 15, which with B = 3 gives gm1 of 90 uS
XM1A DIP INP TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B DIP INP TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2A DIN INN TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2B DIN INN TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pull-down, INP diode and three copies (B = 3)
* W = 4, L = 3 units: L sets the mirrors' flicker noise and matching, W keeps each node near 20 UGB
XM3 DIP DIP FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM51 OUT DIP FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM52 OUT DIP FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM53 OUT DIP FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* turnaround, INN diode and two copies into the PMOS diode
XM4 DIN DIN FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM61 PMIR DIN FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM62 PMIR DIN FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up, PMOS diode of two units and three copies (B = 3)
* pfet_01v8 like the pass device, so the stage balances inside the pass gate's range at every corner
XM71 PMIR PMIR VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM72 PMIR PMIR VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM81 OUT PMIR VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM82 OUT PMIR VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM83 OUT PMIR VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends farrail_ea
