* ==============================================================================
* detector_spread.sp    Detector offset from two amplitudes, one instance
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/detector.spice

.include benches/detector_frame.spice

* ------------------------------------------------------------------------------
* Filter precharge
* ------------------------------------------------------------------------------
* FIL and VDET are held at the ideal level, 3/pi of the amplitude, for 0.5 us
* after the park ends. Only the gain error and the offset are then left to
* settle, and the part of that residue in proportion to the amplitude drops
* out of the intercept. Open, the switches leak less than 0.1 pA.
videal ideal 0 {vcm + 0.955*amp}
vhold  hold  0 pwl(0 0 5.002u 0 5.004u 1 5.5u 1 5.502u 0)
sfil   ideal xdut.xcore.fil hold 0 precharge
svdet  ideal vout           hold 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e12

.save v(vout) v(vcm)

.control

* ------------------------------------------------------------------------------
* One run per amplitude on the same instance
* ------------------------------------------------------------------------------
* Each level is read at the probe peaks at 82 and 92 us, 60 us earlier than in
* the detector bench. With the precharge the offset read there stays within
* 2 uV of that bench's at the three corners and over ten seeds at tt
* (doc/spreads.md). At 52 and 62 us it was up to 19 uV off, because a part of
* the offset settles more slowly than the ladder.
let amps = vector(2)
let amps[0] = 0.1
let amps[1] = 0.4
let level = vector(2)
* The run stops on the second peak. tran and meas take that time as the same
* text, because meas misses a computed time at the last point by a rounding
* step.
let t_last = t_hold - tprobe - 60u
set last = "$&t_last"
let i = 0
while i < 2
  let a = amps[i]
  alterparam amp = $&a
  reset
  tran 5n $last 0 20n
  let out = v(vout) - v(vcm)
  meas tran peak1 find out at=t_last-tprobe
  meas tran peak2 find out at=$last
  let level[i] = (peak1 + peak2)/2
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let slope = (level[1] - level[0])/0.3
let offset_mv = (level[0] - slope*0.1)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
