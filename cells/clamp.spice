* farrail release clamp
* Sinks from VOUT only while the pair is steered well towards the VREF side, which happens when
* VOUT stands 45 to 65 mV or more above its settled level. In regulation it carries nothing.

.subckt farrail_clamp VIN VSS VOUT DIN PBIAS FOOT ENI

* sense, two copies of the INN diode unit
XKS1 CK DIN FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKS2 CK DIN FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold, five tail units and a narrow sixth
* About 5.3 uA against 2 I_INN, so the clamp starts near I_INN = 0.66 I_t. Five units alone put the
* onset's mean - 3 sigma 22 mV above the settled output at ff_-40_1v98, and a sixth full unit
* doubles the onset. In regulation CK sits at VIN, so the extra unit adds no current.
XKT1 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT2 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT3 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT4 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT5 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT6 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* excess current gain, 10 x 20
* pfet_01v8, not lvt: CK idles 0.1 to 0.15 V below VIN, where an lvt diode leaks enough at
* fast and hot to turn the sink on. K = 200 keeps the clamp's own loop above 75 deg.
XK3 CK CK VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4 KD CK VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=2.9 pd=22.9 ps=22.9
XK5 KD KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK6 VOUT KD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=5.8 pd=45.8 ps=45.8

* off in power-down
XKO CK ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends farrail_clamp
