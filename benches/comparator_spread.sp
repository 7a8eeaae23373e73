* ==============================================================================
* comparator_spread.sp    Comparator offset by a steered grid search
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.spice
.include ../cells/sar_dac.spice
.include ../cells/comparator.spice

* ------------------------------------------------------------------------------
* Frame counts
* ------------------------------------------------------------------------------
* Times of the frame's counts, count 256 at 1 us. Storage is cut from 204 to
* 8 clocks: the storage loops settle with time constants under 0.2 us, and
* with a static VDET the array's sampling current through the top-plate
* switch has died out long before the release, so the stored charge is the
* same (a run with the whole 204 clocks gave the same threshold to the last
* step of the search). Everything from the release of stage 1 on keeps the
* frame's counts, so the storage nodes leak and the top plates wait exactly
* as in the frame.
.param clk   = 625n
.param short = 196
.param t256  = 1u
.param t257  = {t256 + 1*clk}
.param t258  = {t256 + 2*clk}
.param t259  = {t256 + 3*clk}
.param t463  = {t256 + (207 - short)*clk}
.param t464  = {t463 + 1*clk}
.param t480  = {t463 + 17*clk}
.param t481  = {t463 + 18*clk}
.param t482  = {t463 + 19*clk}
.param t486  = {t463 + 23*clk}
.param t506  = {t463 + 43*clk}

* ------------------------------------------------------------------------------
* Searched input
* ------------------------------------------------------------------------------
* Two transitions of the code are used, because their thresholds do not depend
* on the array's mismatch draw beyond about 1 uV: 0 to 1, after nine rejected
* trials (every overdrive with TOP above TOPR), and 1022 to 1023, after nine
* kept trials (every overdrive of the other sign). The half unit is taken from
* the kit's MIM edge term.
.param delta = 0
.param side  = 0
.param span  = 0.38
.param edge  = {sw_cap_mim_dw*1e6}
.param half  = {(1.25 + edge)*(1.25 + edge)/((1.83 + edge)*(1.83 + edge))}
.param ideal = {side > 0.5 ? span*(1023 - half)/1024 : span*(1 - half)/1024}
.param drop  = {side > 0.5 ? 1 : 2*clk}

* ------------------------------------------------------------------------------
* Supplies, VCM and bias
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vcm    vcmsrc 0      0.9
rcm    vcmsrc vcm    100
vlo    losrc  0      0
rlo    losrc  lo     50
vhi    hisrc  0      {vdd}
rhi    hisrc  hi     50

xbias  vdda 0 lo hi ibcv ibdet ibref ibc bias
xlcv   ibcv  ibcv  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet  ibdet ibdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlref  ibref ibref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Detector and reference
* ------------------------------------------------------------------------------
* VDET is VCM plus the transition's threshold plus delta, through 10 kOhm so
* that the array settles within the shortened sampling window (through the
* detector's 1 MOhm the array needs about 100 us to settle from VCM).
vdet   detsrc 0      {0.9 + ideal + delta}
rdet   detsrc vdet   10k
cdet   vdet   0      80f
vref   refsrc 0      {0.9 + span}
rref   refsrc vref   100
cref   vref   0      120f

* ------------------------------------------------------------------------------
* Array controls
* ------------------------------------------------------------------------------
* Each trial bit is dropped two clocks later on the low side and kept on the
* high side, which is what the search does near either threshold.
vsamp  sampsrc  0 pwl(0 0 {t258} 0 {t258+2n} {vdd} {t481} {vdd} {t481+2n} 0)
rsamp  sampsrc  samp  50
vsampb sampbsrc 0 pwl(0 {vdd} {t258} {vdd} {t258+2n} 0 {t481} 0 {t481+2n} {vdd})
rsampb sampbsrc sampb 50
vtops  topssrc  0 pwl(0 {vdd} {t480} {vdd} {t480+2n} 0)
rtops  topssrc  tops  50
vtopsb topsbsrc 0 pwl(0 0 {t480} 0 {t480+2n} {vdd})
rtopsb topsbsrc topsb 50

.subckt bitdrive cm cmb refb t257=0 t482=0 trial=0 drop=1 vdd=1.8
vcm    cmsrc   0 pwl(0 {vdd} {t257} {vdd} {t257+2n} 0 {t482} 0 {t482+2n} {vdd}
+                    {trial} {vdd} {trial+2n} 0 {trial+drop} 0 {trial+drop+2n} {vdd})
rcm    cmsrc   cm   50
vcmb   cmbsrc  0 pwl(0 0 {t257} 0 {t257+2n} {vdd} {t482} {vdd} {t482+2n} 0
+                    {trial} 0 {trial+2n} {vdd} {trial+drop} {vdd} {trial+drop+2n} 0)
rcmb   cmbsrc  cmb  50
vrefb  refbsrc 0 pwl(0 {vdd} {trial} {vdd} {trial+2n} 0 {trial+drop} 0 {trial+drop+2n} {vdd})
rrefb  refbsrc refb 50
.ends bitdrive

xb9    cm9 cmb9 refb9 bitdrive t257={t257} t482={t482} trial={t486 +  0*clk} drop={drop} vdd={vdd}
xb8    cm8 cmb8 refb8 bitdrive t257={t257} t482={t482} trial={t486 +  2*clk} drop={drop} vdd={vdd}
xb7    cm7 cmb7 refb7 bitdrive t257={t257} t482={t482} trial={t486 +  4*clk} drop={drop} vdd={vdd}
xb6    cm6 cmb6 refb6 bitdrive t257={t257} t482={t482} trial={t486 +  6*clk} drop={drop} vdd={vdd}
xb5    cm5 cmb5 refb5 bitdrive t257={t257} t482={t482} trial={t486 +  8*clk} drop={drop} vdd={vdd}
xb4    cm4 cmb4 refb4 bitdrive t257={t257} t482={t482} trial={t486 + 10*clk} drop={drop} vdd={vdd}
xb3    cm3 cmb3 refb3 bitdrive t257={t257} t482={t482} trial={t486 + 12*clk} drop={drop} vdd={vdd}
xb2    cm2 cmb2 refb2 bitdrive t257={t257} t482={t482} trial={t486 + 14*clk} drop={drop} vdd={vdd}
xb1    cm1 cmb1 refb1 bitdrive t257={t257} t482={t482} trial={t486 + 16*clk} drop={drop} vdd={vdd}
xb0    cm0 cmb0 refb0 bitdrive t257={t257} t482={t482} trial={t486 + 18*clk} drop={drop} vdd={vdd}

xdac   vdda 0 vdet vref vcm top topr samp sampb tops topsb
+      refb9 refb8 refb7 refb6 refb5 refb4 refb3 refb2 refb1 refb0
+      cm9 cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+      cmb9 cmb8 cmb7 cmb6 cmb5 cmb4 cmb3 cmb2 cmb1 cmb0
+      sar_dac

* ------------------------------------------------------------------------------
* Comparator, storage and clock
* ------------------------------------------------------------------------------
vaz1   az1src  0 pwl(0 0 {t259} 0 {t259+2n} {vdd} {t463} {vdd} {t463+2n} 0)
raz1   az1src  az1  50
vaz1b  az1bsrc 0 pwl(0 {vdd} {t259} {vdd} {t259+2n} 0 {t463} 0 {t463+2n} {vdd})
raz1b  az1bsrc az1b 50
vaz2   az2src  0 pwl(0 0 {t259} 0 {t259+2n} {vdd} {t464} {vdd} {t464+2n} 0)
raz2   az2src  az2  50
vaz2b  az2bsrc 0 pwl(0 {vdd} {t259} {vdd} {t259+2n} 0 {t464} 0 {t464+2n} {vdd})
raz2b  az2bsrc az2b 50

* Rises on the odd counts 487 to 505, high for one clock
vclk   clksrc  0 pulse(0 {vdd} {t486 + clk} 2n 2n {clk - 2n} {2*clk} 10)
rclk   clksrc  clk  50

xcmp   vdda 0 ibc lo vcm clk az1 az1b az2 az2b topr top q comparator
xld    q 0 0 vdda vdda qload sky130_fd_sc_hd__inv_1

.save v(q) v(xcmp.g3p) v(xcmp.g3m) v(xcmp.outa) v(xcmp.outb)
* Same step and stop as comparator_offset, so that every pass at a given delta
* takes the same decision as that bench's pass at the same delta.
.tran 2n {t506} 0 100n

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* The answer is the cell of comparator_offset's bisection grid (4 mV over 2048
* cells) whose lower end the latch decides low and whose upper end it decides
* high, each end tested by its own pass. The passes are steered by the latch
* input G3 just before the last strobe, which is linear in delta, and by the
* time at which OUTA and OUTB part by 100 mV, which grows as tau*ln(1/|u|) for
* a latch input u from its own threshold. That threshold, in G3, is the same
* at both transitions, so every pass of either side refines it.
.control
* Times as in the .param lines
let t486   = 22.25u
let t506   = 34.75u
let clk    = 625n
let t_bit1 = t486 + 17*clk
let t_bit0 = t486 + 19*clk
let unit   = 0.38/1024
let step   = 4m/2048
let limit  = 24

* The full-scale threshold sat 16 to 23 uV above the zero-scale one on 30
* seeds at tt and at ss_cold and ff_hot, so the first full-scale pass starts
* 19 uV above the zero-scale estimate. The figure only steers the search.
let gap    = 19u

* Pass records
let pass_side   = vector(24)
let pass_delta  = vector(24)
let pass_sign   = vector(24)
let pass_g3     = vector(24)
let pass_time   = vector(24)
let pass_tau    = vector(24)
let first_sign  = vector(24)
let first_g3    = vector(24)
let first_time  = vector(24)
let low         = vector(2)
let high        = vector(2)
let side_passes = vector(2)
let gain        = vector(2)
let errors      = vector(2)
let threshold   = vector(2)
let side = 0
while side < 2
  let low[side] = 0
  let high[side] = 2048
  let side_passes[side] = 0
  let errors[side] = 0
  let side = side + 1
end

* Working scalars
let passes = 0
let open = 1
let found = 0
let estimate = 0
let grid = 0
let grid_low = 0
let grid_high = 0
let k = 1024
let a = -1
let b = -1
let c = -1
let i = 0
let ratio = 1
let denominator = 0
let latch_g3 = 0
let partner_sign = 0
let partner_g3 = 0
let partner_time = 0
let own_side = 0
let lower = 0
let upper = 0
let middle = 0
let decision = 0
let sign_now = 0
let value = 0
let t_read = 0
let expected = 0

while open > 0
  * Side of the next pass
  if passes eq 0
    let side = 0
  else
    if side_passes[1] eq 0
      let side = 1
    else
      let lower = high[0] - low[0]
      let upper = high[1] - low[1]
      if lower > 1 and upper > 1
        if side_passes[0] > side_passes[1]
          let side = 1
        else
          let side = 0
        end
      else
        if lower > 1
          let side = 0
        else
          let side = 1
        end
      end
    end
  end

  * Latch threshold in G3 from the nearest pass and the nearest pass of the
  * other decision, or failing that the farthest pass that did not saturate,
  * or failing that the bit 1 strobe of the nearest pass
  let found = 0
  let a = -1
  let b = -1
  let i = 0
  while i < passes
    if pass_time[i] > 0
      if a < 0
        let a = i
      else
        if pass_time[i] > pass_time[a]
          let a = i
        end
      end
    end
    let i = i + 1
  end
  if a >= 0
    let i = 0
    while i < passes
      if pass_time[i] > 0 and pass_sign[i] ne pass_sign[a]
        if b < 0
          let b = i
        else
          if pass_time[i] > pass_time[b]
            let b = i
          end
        end
      end
      let i = i + 1
    end
    if b < 0
      let i = 0
      while i < passes
        if pass_time[i] > 0 and i ne a
          if pass_time[i] - first_time[i] > pass_tau[i] and pass_time[a] - pass_time[i] > 0.35*pass_tau[a]
            if b < 0
              let b = i
            else
              if pass_time[i] < pass_time[b]
                let b = i
              end
            end
          end
        end
        let i = i + 1
      end
    end
    if b >= 0
      let partner_sign = pass_sign[b]
      let partner_g3 = pass_g3[b]
      let partner_time = pass_time[b]
    else
      let partner_sign = first_sign[a]
      let partner_g3 = first_g3[a]
      let partner_time = first_time[a]
    end
    if partner_time > 0
      let ratio = exp((partner_time - pass_time[a])/pass_tau[a])
      let denominator = ratio*partner_sign - pass_sign[a]
      if abs(denominator) > 0.1
        let latch_g3 = (ratio*partner_sign*partner_g3 - pass_sign[a]*pass_g3[a])/denominator
        if pass_sign[a]*(pass_g3[a] - latch_g3) > 0 and partner_sign*(partner_g3 - latch_g3) > 0
          let found = 1
        end
      end
    end
  end

  * Delta from G3 through the nearest pass of this side, or of side 0 and the
  * usual distance between the transitions when this side has none yet
  if found > 0
    let own_side = side
    if side_passes[side] eq 0
      let own_side = 0
    end
    let c = -1
    let i = 0
    while i < passes
      if pass_side[i] eq own_side
        if c < 0
          let c = i
        else
          if pass_time[i] > pass_time[c]
            let c = i
          end
        end
      end
      let i = i + 1
    end
    if gain[own_side] > 0
      let estimate = pass_delta[c] + (latch_g3 - pass_g3[c])/gain[own_side]
      if own_side ne side
        let estimate = estimate + gap
      end
    else
      let found = 0
    end
  end

  * Grid point: the nearer end of the estimated cell that is still open,
  * bisection when there is no estimate or after five passes on this side
  let lower = low[side]
  let upper = high[side]
  if found > 0 and side_passes[side] < 5
    let grid = (estimate + 2m)/step
    let grid_low = floor(grid)
    let grid_high = grid_low + 1
    let k = -1
    if grid_low > lower and grid_high < upper
      if grid - grid_low < 0.5
        let k = grid_low
      else
        let k = grid_high
      end
    else
      if grid_low > lower and grid_low < upper
        let k = grid_low
      end
      if grid_high > lower and grid_high < upper
        let k = grid_high
      end
    end
    if k < 0
      let k = floor(grid + 0.5)
      if k < lower + 1
        let k = lower + 1
      end
      if k > upper - 1
        let k = upper - 1
      end
    end
  else
    let k = floor((lower + upper)/2)
  end

  * Pass at that grid point
  let middle = -2m + k*step
  alterparam side = $&side
  alterparam delta = $&middle
  reset
  run

  meas tran q_end find v(q) at=t506-10n
  let decision = 0
  let sign_now = -1
  if q_end > 0.9
    let decision = 1
    let sign_now = 1
  end
  meas tran g3p_last find v(xcmp.g3p) at=t_bit0-2n
  meas tran g3m_last find v(xcmp.g3m) at=t_bit0-2n
  meas tran g3p_first find v(xcmp.g3p) at=t_bit1-2n
  meas tran g3m_first find v(xcmp.g3m) at=t_bit1-2n
  meas tran q_first find v(q) at=t486+18*clk-10n

  * Parting times of OUTA and OUTB after the last and the bit 1 strobes,
  * each in the direction of its decision. Each starts at -1, which a
  * missed crossing leaves in place.
  if decision > 0
    let apart = v(xcmp.outb) - v(xcmp.outa)
  else
    let apart = v(xcmp.outa) - v(xcmp.outb)
  end
  if q_first > 0.9
    let apart_first = v(xcmp.outb) - v(xcmp.outa)
  else
    let apart_first = v(xcmp.outa) - v(xcmp.outb)
  end
  let t_part = -1
  let t_wide = -1
  let t_part_first = -1
  meas tran t_part trig at=$&t_bit0 targ apart val=0.1 rise=1 td=$&t_bit0
  meas tran t_wide trig at=$&t_bit0 targ apart val=0.3 rise=1 td=$&t_bit0
  meas tran t_part_first trig at=$&t_bit1 targ apart_first val=0.1 rise=1 td=$&t_bit1

  * Records
  let pass_side[passes] = side
  let pass_delta[passes] = middle
  let pass_sign[passes] = sign_now
  let pass_g3[passes] = g3p_last - g3m_last
  let pass_time[passes] = -1
  let pass_tau[passes] = -1
  if t_part > 0 and t_wide > t_part
    let pass_time[passes] = t_part
    let pass_tau[passes] = (t_wide - t_part)/ln(3)
  end
  let first_sign[passes] = -1
  if q_first > 0.9
    let first_sign[passes] = 1
  end
  let first_g3[passes] = g3p_first - g3m_first
  let first_time[passes] = -1
  if t_part_first > 0
    let first_time[passes] = t_part_first
  end

  * G3 per delta from the one-code step between the last two strobes
  if side_passes[side] eq 0
    let value = (g3p_last - g3m_last - g3p_first + g3m_first)/unit
    if side > 0
      let value = -value
    end
    let gain[side] = value
  end

  * Bracket
  if decision > 0
    let high[side] = k
  else
    let low[side] = k
  end

  * Earlier nine decisions against the side's pattern, kept for the last
  * pass of each side
  let errors[side] = 0
  let expected = 0
  while expected < 9
    let t_read = t486 + (2*expected + 2)*clk - 10n
    meas tran q_early find v(q) at=t_read
    if side eq 0
      if q_early > 0.9
        let errors[side] = errors[side] + 1
      end
    else
      if q_early < 0.9
        let errors[side] = errors[side] + 1
      end
    end
    let expected = expected + 1
  end

  destroy all
  let side_passes[side] = side_passes[side] + 1
  let passes = passes + 1

  let open = 0
  if high[0] - low[0] > 1 or high[1] - low[1] > 1
    let open = 1
  end
  if passes >= limit
    let open = 0
  end
end

* Figures only from two closed cells, the offset with the sign of the worse
* side
let lower = high[0] - low[0]
let upper = high[1] - low[1]
if lower eq 1 and upper eq 1
  let threshold[0] = (-2m + (low[0] + 0.5)*step)*1e3
  let threshold[1] = (-2m + (low[1] + 0.5)*step)*1e3
  let offset_zero_mv = threshold[0]
  let offset_full_mv = threshold[1]
  if abs(threshold[0]) > abs(threshold[1])
    let offset_mv = threshold[0]
  else
    let offset_mv = threshold[1]
  end
  let pattern_errors = errors[0] + errors[1]
  echo "offset_zero_mv = $&offset_zero_mv"
  echo "offset_full_mv = $&offset_full_mv"
  echo "offset_mv = $&offset_mv"
  echo "pattern_errors = $&pattern_errors"
  echo "passes = $&passes"
else
  echo "search stopped after $&passes passes with a cell still open"
end
.endc
.end
