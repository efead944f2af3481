* farrail regulator

.include core.spice
.include ea.spice
.include nul.spice
.include pd.spice
.include uvlo.spice
.include cc.spice
.include clamp.spice
.include pass.spice
.include div.spice

.subckt farrail VIN VSS VOUT VREF IBIAS EN
Xcore VIN VSS VREF FB GATE VOUT IBIAS EN RN farrail_core
Xpass VIN GATE VOUT RN farrail_pass
Xdiv VOUT FB VSS farrail_div
.ends farrail
