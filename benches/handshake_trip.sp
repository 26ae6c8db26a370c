handshake_trip: cack level at which an acknowledged pixel resets, against its keeper
* ack is high and cack rises slowly from 0, as when a row is granted while cack still falls.
* A DC sweep is no use here, because the keeper makes the node bistable and the solver may take
* the reset state as soon as the pair outruns the recharge current.
* cack_fall in the handshake bench is read at 0.4 V, which must stay below this level.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vack ack 0 {vdd}
Vcack cack 0 pwl(0 0 1u 0 11u {vdd})

* RECHARGE BIAS
* The diode of column_if at its reference current
xrefr_diode vrefr vrefr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
Iib_refr vrefr 0 100n

* The request and column lines sit at their pull-ups, on and off low.
Xhandshake 0 0 en ack cack 0 vrefr vdd vdd vdd rst vdd 0 handshake

.tran 10n 12u 0 10n
.control
run
meas tran t_trip when v(rst)={vdd/2} rise=1
meas tran cack_trip_v find v(cack) at=t_trip
.endc
.end
