level: A1 and A2 output DC against their set points, both photocurrents 10 pA to 10 nA
* The differencer is held in reset, so every node has a DC level.

Vdd vdd 0 {vdd}
Vdecade decade 0 -11
Bstim stim 0 V = pow(10, v(decade))
Bstim_rep stim_rep 0 V = pow(10, v(decade))
Ven en_src 0 {vdd}
Vrst rst_init 0 {vdd}
.include benches/fixture.inc

.control
dc vdecade -11 -8 0.1
let a1_error = 1000*abs(v(xdut.a1) - v(ib_a1))
let a2_error = 1000*abs(v(xdut.a2) - v(ib_a2))
let a1_error_mv = vecmax(a1_error)
let a2_error_mv = vecmax(a2_error)
let points = length(a1_error)
echo "points = $&points"
if points = 31
  echo "a1_error_mv = $&a1_error_mv"
  echo "a2_error_mv = $&a2_error_mv"
end
.endc
.end
