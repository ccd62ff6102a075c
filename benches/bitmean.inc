* bitmean.inc: an ngspice control block, included after the .control block that runs a
* whole-modulator transient of tetdrift_tb.inc. Reads BS just before CLK's fall at the end of each cycle 33..288 after release
* and prints the bitstream mean coded +1/-1 ("mean"), the count of ones and the window (t0, t1),
* and the 256 bits in order on one line ("bits: 1 0 ..."), which a comparison of two runs reads
* for the first bit where they differ (review R6 and the transient-settings check, issue 6).
.control
let t0 = 41/512k
let t1 = 297/512k
let vh = v(vdd)[0]/2
let nones = 0
set bitlist = ( )
let k = 33
while k le 288
  let tk = (9 + k)/512k - 2n
  meas tran bsk find v(bs) at=$&tk
  if bsk gt vh
    let nones = nones + 1
    set bitlist = ( $bitlist 1 )
  else
    set bitlist = ( $bitlist 0 )
  end
  let k = k + 1
end
let mean = (2*nones - 256)/256
echo "ones = $&nones"
echo "mean = $&mean"
echo "bits: $bitlist"
.endc
