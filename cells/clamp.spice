* farrail release clamp

.subckt farrail_clamp VIN VSS VOUT DIN PBIAS FOOT ENI

XKS1 CK DIN FOOT VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKS2 CK DIN FOOT VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKT1 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT2 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT3 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT4 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT5 CK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3 CK CK VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4 KD CK VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=2.9 pd=22.9 ps=22.9
XK5 KD KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK6 VOUT KD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=5.8 pd=45.8 ps=45.8
XKO CK ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends farrail_clamp
