* farrail drawn core

.subckt farrail_core VIN VSS VREF FB GATE VOUT IBIAS EN RN
Xea VIN VSS FB VREF GATE IBIAS PBIAS FOOT PMIR DIP DIN farrail_ea
Xnul VSS VOUT MIL ZG RN farrail_nul
Xpd VIN VSS EN UV PBIAS GATE MIL VOUT ZG FOOT PMIR DIP DIN ENB ENI farrail_pd
Xuvlo VIN VSS VREF ENB UV farrail_uvlo
Xclamp VIN VSS VOUT DIN PBIAS FOOT ENI farrail_clamp
Xcc GATE MIL farrail_cc
.ends farrail_core
