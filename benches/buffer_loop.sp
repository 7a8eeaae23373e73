* ==============================================================================
* buffer_loop.sp    Reference buffer loop gain in track and hold
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/refhold.spice
.include ../cells/sar_dac.spice

.param level_low  = 0.95
.param level_high = 1.28

* ------------------------------------------------------------------------------
* Supplies, VCM and controls
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vcm    vcmsrc 0      0.9
rcm    vcmsrc vcm    100
vpd    pdsrc  0      0
rpd    pdsrc  pd     50
vpdb   pdbsrc 0      {vdd}
rpdb   pdbsrc pdb    50
vlo    losrc  0      0
rlo    losrc  lo     50
vhi    hisrc  0      {vdd}
rhi    hisrc  hi     50

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------
* Each copy has its own bias, buffer, hold network and array, and is broken
* at the buffer's output: vi in series toward the loads, ii into the driver.
* Track: TRK high, FLIP low, array bottom plates on VCM.
* Hold: TRK low, FLIP high, the array's MSB on VREF with its top plate floating,
* which is the largest load the search puts on VREF (4 pF in series with 4 pF).
* The hold loop has no DC path, so 100 MOhm from VREF to the top plate, offset
* by the level, biases VREF at the level with the top plate at VCM. Its corner
* with C_H is at 200 Hz, four decades below the crossover.
.subckt loopcopy vdda vcm pd pdb lo hi vdet trk trkb flip flipb ref9b cm9 cm9b
+ out fb level=0.95 hold=0
xbias  vdda 0 pd pdb cv det ib cmp bias
xlcmp  cmp  cmp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcv   cv   cv   0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet  det  det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf   vdda 0 ib pd pdb vcm top out refbuf
xnet   vdda 0 lo hi vcm vdet trk trkb flip flipb fb top refhold_network
vlev   fb   lev  {hold*(level - 0.9)}
rdc    lev  top  100meg
xdac   vdda 0 vdet fb vcm atop atopr lo hi lo hi
+      ref9b hi hi hi hi hi hi hi hi hi
+      cm9 hi hi hi hi hi hi hi hi hi
+      cm9b lo lo lo lo lo lo lo lo lo
+      sar_dac
rtop   atop  vcm 1g
rtopr  atopr vcm 1g
cwref  fb   0   120f
.ends loopcopy

* Detector output through its 1 MOhm filter resistor
vdl    dlsrc 0 {level_low}
rdl    dlsrc vdetl 1meg
cdl    vdetl 0 80f
vdh    dhsrc 0 {level_high}
rdh    dhsrc vdeth 1meg
cdh    vdeth 0 80f

xtl    vdda vcm pd pdb lo hi vdetl hi lo lo hi hi hi lo outtl fbtl loopcopy level={level_low}  hold=0
xth    vdda vcm pd pdb lo hi vdeth hi lo lo hi hi hi lo outth fbth loopcopy level={level_high} hold=0
xhl    vdda vcm pd pdb lo hi vdetl lo hi hi lo lo lo hi outhl fbhl loopcopy level={level_low}  hold=1
xhh    vdda vcm pd pdb lo hi vdeth lo hi hi lo lo lo hi outhh fbhh loopcopy level={level_high} hold=1

vitl   fbtl outtl dc 0 ac 0
iitl   0    outtl dc 0 ac 0
vith   fbth outth dc 0 ac 0
iith   0    outth dc 0 ac 0
vihl   fbhl outhl dc 0 ac 0
iihl   0    outhl dc 0 ac 0
vihh   fbhh outhh dc 0 ac 0
iihh   0    outhh dc 0 ac 0

* Starting guesses for the loops: at ss with low passives the four copies
* together reach no operating point without them, although each alone does.
.nodeset v(xtl.top)=0.9 v(xth.top)=0.9 v(xhl.top)=0.9 v(xhh.top)=0.9
.nodeset v(outtl)=0.9 v(outth)=0.9 v(outhl)={level_low} v(outhh)={level_high}

.save v(outtl) v(fbtl) i(vitl) v(outth) v(fbth) i(vith)
+     v(outhl) v(fbhl) i(vihl) v(outhh) v(fbhh) i(vihh)

* ------------------------------------------------------------------------------
* Middlebrook double injection
* ------------------------------------------------------------------------------
.control
op
let vref_hold_low  = v(outhl)
let vref_hold_high = v(outhh)

* Voltage injection
alter vitl acmag=1
alter vith acmag=1
alter vihl acmag=1
alter vihh acmag=1
ac dec 40 100 1g
let tvtl = -v(outtl)/v(fbtl)
let tvth = -v(outth)/v(fbth)
let tvhl = -v(outhl)/v(fbhl)
let tvhh = -v(outhh)/v(fbhh)

* Current injection, ir is the part that enters the feedback side
alter vitl acmag=0
alter vith acmag=0
alter vihl acmag=0
alter vihh acmag=0
alter iitl acmag=1
alter iith acmag=1
alter iihl acmag=1
alter iihh acmag=1
ac dec 40 100 1g
let titl = (1 + i(vitl))/(-i(vitl))
let tith = (1 + i(vith))/(-i(vith))
let tihl = (1 + i(vihl))/(-i(vihl))
let tihh = (1 + i(vihh))/(-i(vihh))

let looptl = (ac1.tvtl*titl - 1)/(ac1.tvtl + titl + 2)
let loopth = (ac1.tvth*tith - 1)/(ac1.tvth + tith + 2)
let loophl = (ac1.tvhl*tihl - 1)/(ac1.tvhl + tihl + 2)
let loophh = (ac1.tvhh*tihh - 1)/(ac1.tvhh + tihh + 2)

* Unity crossing by search, so a loop that never crosses reads -999
let freq = real(frequency)
let points = length(freq)
let pm = vector(4)
let ugf = vector(4)
let dc_db = vector(4)
let copy = 0
while copy < 4
  if copy eq 0
    let gain = mag(looptl)
    let phase = cph(looptl)*180/pi
  end
  if copy eq 1
    let gain = mag(loopth)
    let phase = cph(loopth)*180/pi
  end
  if copy eq 2
    let gain = mag(loophl)
    let phase = cph(loophl)*180/pi
  end
  if copy eq 3
    let gain = mag(loophh)
    let phase = cph(loophh)*180/pi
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

* Figures, worst of both modes and both levels
let pm_track_low_deg  = pm[0]
let pm_track_high_deg = pm[1]
let pm_hold_low_deg   = pm[2]
let pm_hold_high_deg  = pm[3]
let pm_track_deg      = min(pm[0], pm[1])
let pm_hold_deg       = min(pm[2], pm[3])
let pm_deg            = vecmin(pm)
let ugf_mhz           = vecmin(ugf)/1e6
let gain_db           = vecmin(dc_db)
let vref_low          = op1.vref_hold_low
let vref_high         = op1.vref_hold_high
echo "pm_track_low_deg = $&pm_track_low_deg"
echo "pm_track_high_deg = $&pm_track_high_deg"
echo "pm_hold_low_deg = $&pm_hold_low_deg"
echo "pm_hold_high_deg = $&pm_hold_high_deg"
echo "pm_track_deg = $&pm_track_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "gain_db = $&gain_db"
echo "vref_low = $&vref_low"
echo "vref_high = $&vref_high"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
