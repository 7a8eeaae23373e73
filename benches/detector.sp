* ==============================================================================
* detector.sp    Chopped detector at four amplitudes, one instance
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/detector.spice

.include benches/detector_frame.spice

.save v(vout) v(vcm) i(vdet)

.control

* ------------------------------------------------------------------------------
* One run per amplitude on the same instance
* ------------------------------------------------------------------------------
* Each level settles for 150 us, 11 slowest filter poles after the park ends.
* It is then sampled at the last two probe peaks, where the chain samples it,
* and averaged over the last probe period for gain and ripple. A 20 ns maximum
* step moved the offset by at most 1.1 uV and the code errors by 0.005 LSB
* against 10 ns at the three corners (design notes, 10.4).
let amps = vector(4)
let amps[0] = 0.1
let amps[1] = 0.15
let amps[2] = 0.3
let amps[3] = 0.4
let level = vector(4)
let mean = vector(4)
let ripple = vector(4)
let supply = vector(4)
let i = 0
while i < 4
  let a = amps[i]
  alterparam amp = $&a
  reset
  tran 5n $&t_hold 0 20n
  let out = v(vout) - v(vcm)
  let idd = -i(vdet)
  meas tran peak1 find out at=t_hold-2*tprobe
  meas tran peak2 find out at=t_hold-tprobe
  meas tran avgout avg out from=t_hold-tprobe
  meas tran maxout max out from=t_hold-tprobe
  meas tran minout min out from=t_hold-tprobe
  meas tran avgidd avg idd from=t_hold-tprobe
  let level[i] = (peak1 + peak2)/2
  let mean[i] = avgout
  let ripple[i] = (maxout - minout)/2/avgout*100
  let supply[i] = avgidd*1e6
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ideal = 1.5*2/pi
let slope = (level[3] - level[0])/0.3
let offset_mv = (level[0] - slope*0.1)*1e3
let error_p05_lsb = 1024*level[0]/level[3] - 256
let error_0_lsb = 1024*level[1]/level[2] - 512
let error_m05_lsb = 1024*level[2]/level[3] - 768
let gain_error_pct = ((mean[3] - mean[0])/0.3/ideal - 1)*100
let ripple_pct = vecmax(ripple)
let supply_ua = vecmax(supply)
echo "offset_mv = $&offset_mv"
echo "error_p05_lsb = $&error_p05_lsb"
echo "error_0_lsb = $&error_0_lsb"
echo "error_m05_lsb = $&error_m05_lsb"
echo "gain_error_pct = $&gain_error_pct"
echo "ripple_pct = $&ripple_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
