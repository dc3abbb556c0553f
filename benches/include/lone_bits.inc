* Samples of the lone bits of frames 0xB4 and 0xB5 (0s in bits 2 and 5, a 1 in bit 6) as the
* correlator reads them, after benches/include/frame_measure.inc has run the frame
.control
setplot $frame_plot
* q only changes just after a rising clock edge, so the linearized points
* 150 ns after each edge hold what the falling edge registers. Sample 0 is the
* first 1 of the frame, and bit k spans samples 8k to 8k + 7.
meas tran t_q1 when v(xdut.q)=$&half rise=1 from=60u
let first = floor((floor(t_q1 / 250n) * 250n + 150n) / 50n + 0.5)
set first = "$&first"
set half = "$&half"
linearize xdut.q
let qlin = v(xdut.q)
let first = $first
let lone0_bit2 = 0
let lone0_bit5 = 0
let lone1_bit6 = 0
let n = 0
while n < 8
  if qlin[first + (16 + n) * 5] < $half
    let lone0_bit2 = lone0_bit2 + 1
  end
  if qlin[first + (40 + n) * 5] < $half
    let lone0_bit5 = lone0_bit5 + 1
  end
  if qlin[first + (48 + n) * 5] > $half
    let lone1_bit6 = lone1_bit6 + 1
  end
  let n = n + 1
end
echo "lone0_bit2 = $&lone0_bit2"
echo "lone0_bit5 = $&lone0_bit5"
echo "lone1_bit6 = $&lone1_bit6"
.endc
