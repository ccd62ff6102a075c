* bitmean.inc: an ngspice control block, included after the .control block that runs a
* whole-modulator transient of tetdrift_tb.inc. Reads BS just before CLK's fall at the end of each cycle 33..288 after release
* and prints the bitstream mean coded +1/-1 ("mean"), the count of ones and the window (t0, t1).
.control
let t0 = 41/512k
let t1 = 297/512k
let vh = v(vdd)[0]/2
let nones = 0
let k = 33
while k le 288
  let tk = (9 + k)/512k - 2n
  meas tran bsk find v(bs) at=$&tk
  if bsk gt vh
    let nones = nones + 1
  end
  let k = k + 1
end
let mean = (2*nones - 256)/256
echo "ones = $&nones"
echo "mean = $&mean"
.endc
