* ==============================================================================
* comparator_offset.sp    Comparator offset with the array in its sequence
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.spice
.include ../cells/sar_dac.spice
.include ../cells/comparator.spice

.include benches/comparator_frame.spice

.save v(q)
* A 100 ns maximum step gave the same thresholds to the last bisection step
* as 20 ns at tt (seed 1), ss_cold and ff_hot, in 22 % less time (design
* notes, 10.4).
.tran 2n {t_done} 0 100n

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* Bisection over delta on one instance, so every pass keeps the mismatch draw.
* Q high after the last decision means TOPR above TOP, so delta is above the
* threshold. The search's times come from the frame's .csparam lines. The
* nine decisions ahead of the last are checked against the side's pattern on
* the final pass.
.control
let threshold = vector(2)
let pattern_errors = 0
let side = 0
while side < 2
  alterparam side = $&side
  let low = -2m
  let high = 2m
  let pass = 0
  while pass < 11
    let middle = (low + high)/2
    alterparam delta = $&middle
    reset
    run
    meas tran q_end find v(q) at=t_done-10n
    if q_end > 0.9
      let high = middle
    else
      let low = middle
    end
    if pass eq 10
      let decision = 0
      while decision < 9
        let t_read = t_search + (2*decision + 2)*clk - 10n
        meas tran q_early find v(q) at=t_read
        if side eq 0
          if q_early > 0.9
            let pattern_errors = pattern_errors + 1
          end
        else
          if q_early < 0.9
            let pattern_errors = pattern_errors + 1
          end
        end
        let decision = decision + 1
      end
    end
    destroy all
    let pass = pass + 1
  end
  let threshold[side] = (low + high)/2*1e3
  let side = side + 1
end

* The offset keeps the sign of the worse side
let offset_zero_mv = threshold[0]
let offset_full_mv = threshold[1]
if abs(threshold[0]) > abs(threshold[1])
  let offset_mv = threshold[0]
else
  let offset_mv = threshold[1]
end
echo "offset_zero_mv = $&offset_zero_mv"
echo "offset_full_mv = $&offset_full_mv"
echo "offset_mv = $&offset_mv"
echo "pattern_errors = $&pattern_errors"
.endc
.end
