cdac_weight: bit weights of sar_cdac at the comparator's inputs, the LSB sub-array through the bridge

* top plates held near vref through 1 Tohm, which leaves them floating for the 1.2 us of the run
Vreset reset 0 0.9
Rmsb top_msb reset 1e12
Rlsb top_lsb reset 1e12
Rref top_ref reset 1e12

* Bottom plates go from 0 to 0.9 V with 2 ns edges behind 1 kohm, a driver's on-resistance.
* Each bit steps on its own in turn, b4 to b0 then step back and rise together, and bt stays at vss.
Vb9 s9 0 PWL(0 0 100n 0 102n 0.9)
Vb8 s8 0 PWL(0 0 200n 0 202n 0.9)
Vb7 s7 0 PWL(0 0 300n 0 302n 0.9)
Vb6 s6 0 PWL(0 0 400n 0 402n 0.9)
Vb5 s5 0 PWL(0 0 500n 0 502n 0.9)
Vb4 s4 0 PWL(0 0 600n 0 602n 0.9 1050n 0.9 1052n 0 1100n 0 1102n 0.9)
Vb3 s3 0 PWL(0 0 700n 0 702n 0.9 1050n 0.9 1052n 0 1100n 0 1102n 0.9)
Vb2 s2 0 PWL(0 0 800n 0 802n 0.9 1050n 0.9 1052n 0 1100n 0 1102n 0.9)
Vb1 s1 0 PWL(0 0 900n 0 902n 0.9 1050n 0.9 1052n 0 1100n 0 1102n 0.9)
Vb0 s0 0 PWL(0 0 1000n 0 1002n 0.9 1050n 0.9 1052n 0 1100n 0 1102n 0.9)
Rb9 s9 b9 1k
Rb8 s8 b8 1k
Rb7 s7 b7 1k
Rb6 s6 b6 1k
Rb5 s5 b5 1k
Rb4 s4 b4 1k
Rb3 s3 b3 1k
Rb2 s2 b2 1k
Rb1 s1 b1 1k
Rb0 s0 b0 1k
Rbt bt 0 1k

Xdut top_msb top_lsb top_ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 sar_cdac

.control
set num_threads=1
save v(top_msb) v(top_ref)
tran 1n 1200n

* steps of the comparator's input, top_msb against top_ref, read 5 ns before each edge and
* 40 ns after it: b9 to b0 one by one, then b4 to b0 together
let input = v(top_msb) - v(top_ref)
let steps = vector(11)
let n = 0
while n < 11
  let t_edge = 100n * (n + 1)
  let t_before = t_edge - 5n
  let t_after = t_edge + 40n
  meas tran before find input at=$&t_before
  meas tran after find input at=$&t_after
  let steps[n] = after - before
  let n = n + 1
end

* b5 is one MSB unit, 32 LSB; a dead b5 leaves no scale to judge the others by
let step_b5 = steps[4]
if abs(step_b5) < 1m
  echo "error: the b5 step at the comparator's input is $&step_b5 V"
  quit 1
end
let lsb = step_b5 / 32
let lsb_weight_error_lsb = steps[10] / lsb - 31
echo "lsb_weight_error_lsb = $&lsb_weight_error_lsb"
let n = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let error = steps[n] / lsb - 2 ^ $bit
  echo "b{$bit}_weight_error_lsb = $&error"
  let n = n + 1
end
.endc

.end
