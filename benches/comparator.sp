* ==============================================================================
* comparator.sp    Comparator decisions at 0.1 LSB with array impedances
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice

.param t_az1    = 2u
.param t_az2    = {t_az1 + 625n}
.param t_over1  = {t_az2 + 0.5u}
.param t_small1 = 6.875u
.param t_over2  = 16.875u
.param t_small2 = 20.625u
.param t_pd     = 29.5u

* ------------------------------------------------------------------------------
* Supplies, VCM, power-down and bias
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vsup   vdda   vddcmp 0
vcm    vcmsrc 0      0.9
rcm    vcmsrc vcm    100
vpd    pdsrc  0      pwl(0 0 {t_pd} 0 {t_pd+2n} {vdd})
rpd    pdsrc  pd     50
vpdb   pdbsrc 0      pwl(0 {vdd} {t_pd} {vdd} {t_pd+2n} 0)
rpdb   pdbsrc pdb    50

xbias  vdda 0 pd pdb ibcv ibdet ibref ibsrc bias
xlcv   ibcv  ibcv  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet  ibdet ibdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlref  ibref ibref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib    ibsrc ibc 0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP is the replica top plate, 8 pF straight to VCM. INN is the array's top
* plate, whose 8 pF reach their drive only through bottom-plate switches of
* about 1.5 kOhm. Both sit at VCM during storage. INN then steps as the array
* would, 50 mV below VCM for three decisions, 28 uV (0.1 LSB) above for eight,
* 50 mV above for three and 28 uV below for seven, so that each 0.1 LSB
* decision follows an overdrive of the other sign.
rinp   vcm    inp   10meg
cinp   inp    vcm   8p
vinn   innsrc vcm   pwl(0 0 {t_over1} 0 {t_over1+10n} -50m {t_small1} -50m {t_small1+10n} 28u
+                       {t_over2} 28u {t_over2+10n} 50m {t_small2} 50m {t_small2+10n} -28u)
rinns  innsrc innsw 1.5k
cinns  inn    innsw 8p
rinn   innsw  inn   100meg
cinnf  inn    0     60f

* ------------------------------------------------------------------------------
* Clock and offset storage
* ------------------------------------------------------------------------------
* Storage from the operating point, then 21 decisions from 3.75 us
vclk   clksrc 0 pulse(0 {vdd} 3.75u 2n 2n 623n 1250n 21)
rclk   clksrc clk 50
vaz1   az1src  0 pwl(0 {vdd} {t_az1} {vdd} {t_az1+2n} 0)
raz1   az1src  az1  50
vaz1b  az1bsrc 0 pwl(0 0 {t_az1} 0 {t_az1+2n} {vdd})
raz1b  az1bsrc az1b 50
vaz2   az2src  0 pwl(0 {vdd} {t_az2} {vdd} {t_az2+2n} 0)
raz2   az2src  az2  50
vaz2b  az2bsrc 0 pwl(0 0 {t_az2} 0 {t_az2+2n} {vdd})
raz2b  az2bsrc az2b 50

xcmp   vddcmp 0 ibc pd vcm clk az1 az1b az2 az2b inp inn q comparator
xld    q 0 0 vdda vdda qload sky130_fd_sc_hd__inv_1

.save v(clk) v(q) v(xcmp.g3p) v(xcmp.g3m) i(vsup) i(vib)
.tran 1n 50u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
run
let t_small2 = 20.625u
let latch_in = v(xcmp.g3p) - v(xcmp.g3m)
meas tran t_clk   when v(clk)=0.9 rise=15
meas tran t_q     when v(q)=0.9 rise=1 td=t_small2
meas tran q_first_low   find v(q) at=8.0u
meas tran q_last_low    find v(q) at=16.8u
meas tran q_first_high  find v(q) at=21.8u
meas tran q_last_high   find v(q) at=29.3u
meas tran q_pd    find v(q) at=49.9u
meas tran in_low  find latch_in at=16.2u
meas tran in_high find latch_in at=28.7u
meas tran icmp    avg i(vsup) from=4u to=29u
meas tran ibias   avg i(vib) from=4u to=29u
meas tran icmp_pd avg i(vsup) from=45u to=50u

let decision_ns = (t_q - t_clk)*1e9

* Gain ahead of the latch, from its gates at the two 0.1 LSB inputs
let gain = (in_high - in_low)/56u

* Supply includes the bias current that the comparator sinks
let supply_ua = (icmp + ibias)*1e6
let supply_pd_na = icmp_pd*1e9

* First and last decision at each 0.1 LSB input
let decisions_wrong = 0
if q_first_low > 0.8
  let decisions_wrong = decisions_wrong + 1
end
if q_last_low > 0.8
  let decisions_wrong = decisions_wrong + 1
end
if q_first_high < 0.8
  let decisions_wrong = decisions_wrong + 1
end
if q_last_high < 0.8
  let decisions_wrong = decisions_wrong + 1
end

* Q must be held low in PD
let q_pd_high = 0
if q_pd > 0.8
  let q_pd_high = 1
end
echo "decision_ns = $&decision_ns"
echo "decisions_wrong = $&decisions_wrong"
echo "gain = $&gain"
echo "supply_ua = $&supply_ua"
echo "supply_pd_na = $&supply_pd_na"
echo "q_pd_high = $&q_pd_high"
.endc
.end
