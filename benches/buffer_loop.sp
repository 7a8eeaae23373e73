* ==============================================================================
* buffer_loop.sp    Reference buffer loop gain with the DAC load
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/refhold.spice

* ------------------------------------------------------------------------------
* Supplies, VCM and power-down
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vcm    vcmsrc 0      0.9
rcm    vcmsrc vcm    100
vpd    pdsrc  0      0
rpd    pdsrc  pd     50
vpdb   pdbsrc 0      {vdd}
rpdb   pdbsrc pdb    50

* ------------------------------------------------------------------------------
* Loop at VREF = 1.0 V
* ------------------------------------------------------------------------------
xbias1 vdda 0 pd pdb cv1 det1 ib1 bias1_cmp bias
xlbias1c bias1_cmp bias1_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcv1  cv1  cv1  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet1 det1 det1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin1   in1  vcm  0.1
xbuf1  vdda 0 ib1 pd pdb in1 fb1 out1 refbuf

* Probe: series source from out1 to fb1, current injected into out1
vi1    fb1  out1 dc 0 ac 0
ii1    0    out1 dc 0 ac 0

* DAC: 8 pF through the bottom-plate switch, with routing and plate parasitics
rsw1   out1 bp1  500
xdac1  vcm  bp1  sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
cbp1   bp1  0    200f
cout1  out1 0    100f

* ------------------------------------------------------------------------------
* Loop at VREF = 1.3 V
* ------------------------------------------------------------------------------
xbias2 vdda 0 pd pdb cv2 det2 ib2 bias2_cmp bias
xlbias2c bias2_cmp bias2_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcv2  cv2  cv2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet2 det2 det2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin2   in2  vcm  0.4
xbuf2  vdda 0 ib2 pd pdb in2 fb2 out2 refbuf

vi2    fb2  out2 dc 0 ac 0
ii2    0    out2 dc 0 ac 0

rsw2   out2 bp2  500
xdac2  vcm  bp2  sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
cbp2   bp2  0    200f
cout2  out2 0    100f

.save v(out1) v(fb1) i(vi1) v(out2) v(fb2) i(vi2) v(in1) v(in2)

* ------------------------------------------------------------------------------
* Middlebrook double injection
* ------------------------------------------------------------------------------
.control
op
let offset1_mv = (v(out1) - v(in1))*1e3
let offset2_mv = (v(out2) - v(in2))*1e3

* Voltage injection
alter vi1 acmag=1
alter vi2 acmag=1
ac dec 40 100 1g
let tv1 = -v(out1)/v(fb1)
let tv2 = -v(out2)/v(fb2)

* Current injection, ir is the part that enters the feedback side
alter vi1 acmag=0
alter vi2 acmag=0
alter ii1 acmag=1
alter ii2 acmag=1
ac dec 40 100 1g
let ir1 = -i(vi1)
let ir2 = -i(vi2)
let ti1 = (1 - ir1)/ir1
let ti2 = (1 - ir2)/ir2
* Loop gain from both injections
let loop1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let loop2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)

* Unity crossing by search, so a loop that never crosses reads -999
let freq = real(frequency)
let points = length(freq)
let pm = vector(2)
let ugf = vector(2)
let dc_db = vector(2)
let copy = 0
while copy < 2
  if copy eq 0
    let gain = mag(loop1)
    let phase = cph(loop1)*180/pi
  else
    let gain = mag(loop2)
    let phase = cph(loop2)*180/pi
  end
  let dc_db[copy] = 20*log10(gain[0])
  let pm[copy] = -999
  let ugf[copy] = 0
  let k = 1
  while k < points
    if gain[k] < 1
      if gain[k-1] >= 1
        let frac = log10(gain[k-1])/(log10(gain[k-1]) - log10(gain[k]))
        let ugf[copy] = 10^(log10(freq[k-1]) + frac*(log10(freq[k]) - log10(freq[k-1])))
        let pm[copy] = 180 + phase[k-1] + frac*(phase[k] - phase[k-1])
        let k = points
      end
    end
    let k = k + 1
  end
  let copy = copy + 1
end

* Figures, worst of the two levels
let pm_deg = vecmin(pm)
let ugf_mhz = vecmin(ugf)/1e6
let pm_low_deg = pm[0]
let pm_high_deg = pm[1]
let gain_db = vecmin(dc_db)
let offset_low_mv = op1.offset1_mv
let offset_high_mv = op1.offset2_mv
echo "pm_low_deg = $&pm_low_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "gain_db = $&gain_db"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
