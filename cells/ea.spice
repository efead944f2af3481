* farrail error amplifier
* PMOS pair with NMOS mirror load and a PMOS tail mirror fed from IBIAS.
* INP (FB) drives the diode side, INN (VREF) the output side, so OUT rises with INP.

.subckt farrail_ea VIN VSS INP INN OUT IBIAS PBIAS FOOT

* bias mirror
* IBIAS diode, long L to match its mirror leg
XMB  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference leg, 5 uA from the tail-mirror diode
XMR  PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail mirror
* diode and four equal units give 20 uA; wide for a small Vdsat at ss, -40 C, 1.62 V
XMPR PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT1 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT4 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair, ABBA halves
* lvt for window 1; W = 40 a side near weak inversion for gm and swing, L = 4 for gain
XM1A DIO INP TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2A OUT INN TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2B OUT INN TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B DIO INP TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, sources on the power-down foot switch
* W/L = 5 keeps Vdsat near 0.1 V for window 3; long L for gain and matching
XM3 DIO DIO FOOT VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 OUT DIO FOOT VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends farrail_ea
