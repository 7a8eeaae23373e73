* ==============================================================================
* cv_loop.sp    C/V op-amp gain and loop phase margin
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/cv.spice

* ------------------------------------------------------------------------------
* Supplies, bias and control
* ------------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddcv  vddcv  0 {vdd}
vpd    pdsrc  0 0
rpd    pdsrc  pd 50
vpdb   pdbsrc 0 {vdd}
rpdb   pdbsrc pdb 50
xbias  vdda 0 pd pdb ib_cv ib_det ib_ref bias_cmp bias
xlbiasc bias_cmp bias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib    ib_cv  ib 0
xldet  ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlref  ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vpark  parksrc  0 0
rpark  parksrc  park 50
vparkb parkbsrc 0 {vdd}
rparkb parkbsrc parkb 50
vtot   totsrc   0 {vdd}
rtot   totsrc   tot 50
vtotb  totbsrc  0 0
rtotb  totbsrc  totb 50
vc1    c1src    0 0
rc1    c1src    c1 50
vc1b   c1bsrc   0 {vdd}
rc1b   c1bsrc   c1b 50

* ------------------------------------------------------------------------------
* VCM, probe and sensor
* ------------------------------------------------------------------------------
* The op-amp output and Rf||Cf meet at VCV inside the cell, so the loop can't
* be broken from here. VCM carries the test signal with the loop closed, and
* T = v(e1)/(v(vcm)-v(e1)) keeps every load in place.
vvcm   vcmsrc 0 dc 0.9 ac 1
rvcm   vcmsrc vcm 100
iinj   0 e1 dc 0 ac 0
vprb   prbsrc 0 0.9
rprb   prbsrc prb 50
csen1  prb e1 2p
csen2  prb e2 6p
cpin1  e1  0  10p
cpin2  e2  0  10p

* ------------------------------------------------------------------------------
* C/V and detector input
* ------------------------------------------------------------------------------
xcv    vddcv 0 ib pd pdb park parkb vcm e1 e2 tot totb c1 c1b vcv cv
* Detector input returns to its own virtual ground, so the VCM signal stays off the load
vdetg  detg 0 0.9
rdet   vcv detg 100k
cdet   vcv 0 1p

.save v(e1) v(vcm) v(vcv) v(vdda) i(vddcv) i(vib)

.control
* ------------------------------------------------------------------------------
* Supply current at rest
* ------------------------------------------------------------------------------
op
let supply_ua = (-i(vddcv) + i(vib))*1e6
echo "supply_ua = $&supply_ua"
let supply_v = v(vdda)
set supply = "$&supply_v"

* ------------------------------------------------------------------------------
* Open-loop gain with the C/V load, total phase at x = +0.5
* ------------------------------------------------------------------------------
alter @vvcm[acmag] = 0
alter @iinj[acmag] = 1e-6
ac dec 40 1 1g
let gain = v(vcv)/(v(vcm)-v(e1))
let gainmag = mag(gain)
let dc_gain_db = db(gain[0])
* GBW is taken as |A|*f at the probe frequency, well inside the first-order
* roll-off, because the nulling zero lifts the unity-gain crossing itself
let gbw = 0
let ugf = 0
meas ac gain_probe find gainmag at=100k
let gbw = gain_probe*100k
meas ac ugf when gainmag=1 fall=1
let gbw_mhz = gbw/1e6
let ugf_mhz = ugf/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"
alter @vvcm[acmag] = 1
alter @iinj[acmag] = 0

* ------------------------------------------------------------------------------
* Loop gain in both phases at x = -0.5 and +0.5
* ------------------------------------------------------------------------------
* A failed crossing leaves fc at zero, which sets that margin to -999
set pm_list = ( )
foreach phase 1 2
  if $phase = 1
    alter vtot = $supply
    alter vtotb = 0
    alter vc1 = 0
    alter vc1b = $supply
    set phase_name = tot
  else
    alter vtot = 0
    alter vtotb = $supply
    alter vc1 = $supply
    alter vc1b = 0
    set phase_name = c1
  end
  foreach position 1 2
    if $position = 1
      alter csen1 = 6p
      alter csen2 = 2p
      set position_name = m05
    else
      alter csen1 = 2p
      alter csen2 = 6p
      set position_name = p05
    end
    ac dec 40 1k 1g
    let loop = v(e1)/(v(vcm)-v(e1))
    let loopmag = mag(loop)
    let loopphase = cph(loop)*180/pi
    let fc = 0
    let phc = -1179
    meas ac fc when loopmag=1 fall=1
    meas ac phc find loopphase at=fc
    wrdata loop_{$phase_name}_{$position_name}.txt loopmag loopphase
    let pm = 180 + phc
    if fc = 0
      let pm = -999
    end
    let fc_mhz = fc/1e6
    echo "pm_{$phase_name}_{$position_name}_deg = $&pm"
    echo "fc_{$phase_name}_{$position_name}_mhz = $&fc_mhz"
    set pm_list = ( $pm_list $&pm )
  end
end
let pm_values = vector(4)
let index = 0
foreach value $pm_list
  let pm_values[index] = $value
  let index = index + 1
end
let pm_deg = vecmin(pm_values)
echo "pm_deg = $&pm_deg"
.endc
.end
