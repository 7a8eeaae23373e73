* ==============================================================================
* comparator.sp    Comparator decisions at 0.1 LSB with array impedances
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/comparator.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vcm    vcm 0 0.9
xbias  vdda 0 0 vdda ibcv ibdet ibref ibc bias
xlcv   ibcv  ibcv  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet  ibdet ibdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlref  ibref ibref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP is the replica top plate, 8 pF straight to VCM. INN is the array's top
* plate, whose 8 pF reach VCM and VREF only through switches of about 1.5 kOhm.
* INN sits 28 uV (0.1 LSB) above and then below VCM, ten decisions each.
rinp   vcm inp 10meg
cinp   inp vcm 8p
vinn   innsrc 0 pwl(0 0.900028 12.5u 0.900028 12.51u 0.899972)
rinn   innsrc inn 20k
cinnf  inn 0 1.5p
cinns  inn innsw 8p
rinns  innsw vcm 1.5k

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
vclk   clksrc 0 pulse(0 {vdd} 625n 2n 2n 623n 1250n)
rclk   clksrc clk 50

xcmp   vdda 0 ibc 0 clk inp inn q comparator
xld    q 0 0 vdda vdda qload sky130_fd_sc_hd__inv_1

.save v(clk) v(q) v(inp) v(inn) i(vdda)
.tran 1n 25u

.control
run
meas tran t_clk when v(clk)=0.9 rise=11
meas tran t_q   when v(q)=0.9 rise=1 td=12.6u
meas tran q_low  find v(q) at=12.4u
meas tran q_high find v(q) at=24.9u
let decision_ns = (t_q - t_clk)*1e9
echo "decision_ns = $&decision_ns"
let decisions_wrong = 0
if q_low > 0.8
  let decisions_wrong = decisions_wrong + 1
end
if q_high < 0.8
  let decisions_wrong = decisions_wrong + 1
end
echo "decisions_wrong = $&decisions_wrong"
.endc
.end
