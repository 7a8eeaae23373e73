* ==============================================================================
* detector_loop.sp    Rectifier op-amp loop gains over the input swing
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/detector.spice

.param vcm   = 0.9
.param level = 0.1

* ------------------------------------------------------------------------------
* Supplies and controls, held active
* ------------------------------------------------------------------------------
vdda   vdda  0 {vdd}
vpd    pdsrc    0 0
rpd    pdsrc    pd 50
vpdb   pdbsrc   0 {vdd}
rpdb   pdbsrc   pdb 50
vpark  parksrc  0 0
rpark  parksrc  park 50
vparkb parkbsrc 0 {vdd}
rparkb parkbsrc parkb 50

* Chop state, altered between the runs
vchop  chopsrc  0 {vdd}
rchop  chopsrc  chop 50
vchopb chopbsrc 0 0
rchopb chopbsrc chopb 50

vvcm   vcmsrc 0 {vcm}
rvcm   vcmsrc vcm 100

* ------------------------------------------------------------------------------
* Bias, two cells for four cores
* ------------------------------------------------------------------------------
xbias1 vdda 0 pd pdb ib_sp ib_hp ib_hn bias1_cmp bias
xlb1c  bias1_cmp bias1_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2 vdda 0 pd pdb ib_x1 ib_sn ib_x2 bias2_cmp bias
xlb2c  bias2_cmp bias2_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlx1   ib_x1 ib_x1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlx2   ib_x2 ib_x2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Inputs above VCM (diode to HW conducting) and below (clamp conducting)
* ------------------------------------------------------------------------------
vinp   inpsrc 0 {vcm+level}
rinp   inpsrc inp 100
vinn   innsrc 0 {vcm-level}
rinn   innsrc inn 100

* ------------------------------------------------------------------------------
* Half-wave loop broken at the inverting gate
* ------------------------------------------------------------------------------
xhp    vdda 0 ib_hp pd pdb park parkb vcm chop chopb inp dhp nhp ghp nsp nsp php
+ detector_core
chp    dhp vcm 8p
vihp   ghp nhp dc 0 ac 0
iihp   0 ghp dc 0 ac 0

xhn    vdda 0 ib_hn pd pdb park parkb vcm chop chopb inn dhn nhn ghn nsn nsn phn
+ detector_core
chn    dhn vcm 8p
vihn   ghn nhn dc 0 ac 0
iihn   0 ghn dc 0 ac 0

* ------------------------------------------------------------------------------
* Summing loop broken at the inverting gate
* ------------------------------------------------------------------------------
xsp    vdda 0 ib_sp pd pdb park parkb vcm chop chopb inp dsp hsp hsp nssp gssp pssp
+ detector_core
csp    dsp vcm 8p
visp   gssp nssp dc 0 ac 0
iisp   0 gssp dc 0 ac 0

xsn    vdda 0 ib_sn pd pdb park parkb vcm chop chopb inn dsn hsn hsn nssn gssn pssn
+ detector_core
csn    dsn vcm 8p
visn   gssn nssn dc 0 ac 0
iisn   0 gssn dc 0 ac 0

.save v(nhp) v(ghp) v(php) v(nhn) v(ghn) v(phn) v(nssp) v(gssp) v(nssn) v(gssn)
+ i(vihp) i(vihn) i(visp) i(visn) v(vdda)

.control

* ------------------------------------------------------------------------------
* Tian's voltage and current injections, each level and chop state
* ------------------------------------------------------------------------------
* The diodes' transconductance grows with their current, so the loops are
* read up to 0.45 V from VCM, past the C/V's largest swing (0.43 V at ff_hot).
let levels = vector(5)
let levels[0] = 0.1
let levels[1] = 0.2
let levels[2] = 0.3
let levels[3] = 0.4
let levels[4] = 0.45
let nlevels = length(levels)
let pm_rect = vector(2*nlevels)
let pm_clamp = vector(2*nlevels)
let pm_sum = vector(4*nlevels)
let gbw = vector(4*nlevels)
let lev = 0
while lev < nlevels
  let a = levels[lev]
  alterparam level = $&a
  reset
  let vddv = @vdda[dc]
  let state = 0
  while state < 2
    if state = 1
      alter @vchop[dc] = 0
      alter @vchopb[dc] = $&vddv
    end

    alter @vihp[acmag] = 1
    alter @vihn[acmag] = 1
    alter @visp[acmag] = 1
    alter @visn[acmag] = 1
    alter @iihp[acmag] = 0
    alter @iihn[acmag] = 0
    alter @iisp[acmag] = 0
    alter @iisn[acmag] = 0
    ac dec 40 1k 1g
    let tvhp = -v(nhp)/v(ghp)
    let tvhn = -v(nhn)/v(ghn)
    let tvsp = -v(nssp)/v(gssp)
    let tvsn = -v(nssn)/v(gssn)
    let ahp = mag(v(php)/v(ghp))
    let ahn = mag(v(phn)/v(ghn))
    set volt = $curplot

    alter @vihp[acmag] = 0
    alter @vihn[acmag] = 0
    alter @visp[acmag] = 0
    alter @visn[acmag] = 0
    alter @iihp[acmag] = 1
    alter @iihn[acmag] = 1
    alter @iisp[acmag] = 1
    alter @iisn[acmag] = 1
    ac dec 40 1k 1g

    * Loop gain from both injections
    let tihp = i(vihp)/(1 - i(vihp))
    let tihn = i(vihn)/(1 - i(vihn))
    let tisp = i(visp)/(1 - i(visp))
    let tisn = i(visn)/(1 - i(visn))
    let thp = ({$volt}.tvhp*tihp - 1)/({$volt}.tvhp + tihp + 2)
    let thn = ({$volt}.tvhn*tihn - 1)/({$volt}.tvhn + tihn + 2)
    let tsp = ({$volt}.tvsp*tisp - 1)/({$volt}.tvsp + tisp + 2)
    let tsn = ({$volt}.tvsn*tisn - 1)/({$volt}.tvsn + tisn + 2)
    let mhp = db(thp)
    let mhn = db(thn)
    let msp = db(tsp)
    let msn = db(tsn)
    let phhp = cph(thp)*180/pi
    let phhn = cph(thn)*180/pi
    let phsp = cph(tsp)*180/pi
    let phsn = cph(tsn)*180/pi
    let ghp = {$volt}.ahp
    let ghn = {$volt}.ahn

    * The last fall through 0 dB is the crossover, so a loop that rises
    * above 0 dB again past a first crossing is read where it ends.
    meas ac fhp when mhp=0 fall=last
    meas ac fhn when mhn=0 fall=last
    meas ac fsp when msp=0 fall=last
    meas ac fsn when msn=0 fall=last
    meas ac pmhp find phhp at=fhp
    meas ac pmhn find phhn at=fhn
    meas ac pmsp find phsp at=fsp
    meas ac pmsn find phsn at=fsn
    meas ac ahp1 find ghp at=1e6
    meas ac ahn1 find ghn at=1e6

    let pr = 180 + pmhp
    let pc = 180 + pmhn
    let ps1 = 180 + pmsp
    let ps2 = 180 + pmsn
    let k = 2*lev + state
    let pm_rect[k] = pr
    let pm_clamp[k] = pc
    let pm_sum[2*k] = ps1
    let pm_sum[2*k+1] = ps2
    let gbw[2*k] = ahp1
    let gbw[2*k+1] = ahn1
    echo "level $&a chop $&state: rectifier $&pr clamp $&pc summing $&ps1 $&ps2 deg, at $&fhp and $&fhn Hz"
    let state = state + 1
  end
  let lev = lev + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let pm_rect_deg = vecmin(pm_rect)
let pm_clamp_deg = vecmin(pm_clamp)
let pm_half_deg = min(pm_rect_deg, pm_clamp_deg)
let pm_sum_deg = vecmin(pm_sum)
let pm_deg = min(pm_half_deg, pm_sum_deg)
let gbw_half_mhz = vecmin(gbw)
echo "pm_deg = $&pm_deg"
echo "pm_half_deg = $&pm_half_deg"
echo "pm_rect_deg = $&pm_rect_deg"
echo "pm_clamp_deg = $&pm_clamp_deg"
echo "pm_sum_deg = $&pm_sum_deg"
echo "gbw_half_mhz = $&gbw_half_mhz"
.endc
.end
