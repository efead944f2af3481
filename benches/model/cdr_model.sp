farrail model bench, CDR load record
.include corner.sp
.include model.sp
.include record.sp

* supply and reference
VIN vin 0 {vdd}
VREF vref 0 0.6

* regulator model under the record
NREG vin 0 vout vref gate mil farrail
ALOAD %id([vout 0]) cdr

* the settled 0.1 mA level
NREF vin 0 level vref gate_level mil_level farrail
IREF level 0 0.1m

.tran 5n {record_end}

.control
save v(vout) v(level)
run

* The whole record is too long to write out, so only its extremes leave ngspice
let vout_min = vecmin(v(vout))
let vout_max = vecmax(v(vout))
let level_min = vecmin(v(level))
let level_max = vecmax(v(level))
let points = length(time)
let stop = time[length(time) - 1]
meas tran lowest_time min_at v(vout)
set numdgt=10
print vout_min vout_max level_min level_max points stop lowest_time > cdr_model.txt
.endc
.end
