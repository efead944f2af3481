farrail model bench, model on the CDR record's window around its lowest output
.include corner.sp
.include model.sp
.include window.sp

* supply and reference
VIN vin 0 {vdd}
VREF vref 0 0.6

* regulator model under the window
NREG vin 0 vout vref gate mil farrail
ALOAD %id([vout 0]) window

* the settled 0.1 mA level
NREF vin 0 level vref gate_level mil_level farrail
IREF level 0 0.1m

.control
save v(vout) v(level)
tran 2n $&window_end
let vout_min = vecmin(v(vout))
let level = v(level)[length(time) - 1]
let stop = time[length(time) - 1]
set numdgt=10
print vout_min level stop > cdr_window_model.txt
.endc
.end
