farrail model bench, transistors on the CDR record's window around the model's lowest output
.include corner.sp
.include fixture.sp
.include window.sp

* enable
VEN ens 0 1.8
REN ens en 100

* regulator under the window
Xcore vin 0 vref fb gate vout ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fb 0 farrail_div
ALOAD %id([vout 0]) window

.control
save v(vout)
tran 2n $&window_end
let vout_min = vecmin(v(vout))
let stop = time[length(time) - 1]
set numdgt=10
print vout_min stop > cdr_window_transistors.txt
.endc
.end
