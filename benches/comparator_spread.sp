* ==============================================================================
* comparator_spread.sp    Comparator offset by a steered grid search
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.spice
.include ../cells/sar_dac.spice
.include ../cells/comparator.spice

.include benches/comparator_frame.spice

.save v(q) v(xcmp.g3p) v(xcmp.g3m) v(xcmp.outa) v(xcmp.outb)
* Same step and stop as comparator_offset, so that every pass at a given delta
* takes the same decision as that bench's pass at the same delta.
.tran 2n {t_done} 0 100n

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
* Strobes of bits 1 and 0, from the frame's .csparam lines
let t_bit1 = t_search + 17*clk
let t_bit0 = t_search + 19*clk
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

  meas tran q_end find v(q) at=t_done-10n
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
  meas tran q_first find v(q) at=t_search+18*clk-10n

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
    let t_read = t_search + (2*expected + 2)*clk - 10n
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
