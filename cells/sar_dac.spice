* ==============================================================================
* sar_dac.spice    Binary MIM array with bottom-plate switches
* ==============================================================================

.subckt sar_dac VDDA VSS VDET VREF VCM TOP TOPR SAMP SAMPB TOPS TOPSB
+ REFB9 REFB8 REFB7 REFB6 REFB5 REFB4 REFB3 REFB2 REFB1 REFB0
+ CM9 CM8 CM7 CM6 CM5 CM4 CM3 CM2 CM1 CM0
+ CMB9 CMB8 CMB7 CMB6 CMB5 CMB4 CMB3 CMB2 CMB1 CMB0

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* Unit 7.84 fF (1.83 um square), so 1024 units match the 8 pF hold capacitor
xc9   TOP bot9  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=512
xc8   TOP bot8  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=256
xc7   TOP bot7  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=128
xc6   TOP bot6  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=64
xc5   TOP bot5  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=32
xc4   TOP bot4  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=16
xc3   TOP bot3  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=8
xc2   TOP bot2  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=4
xc1   TOP bot1  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=2
xc0   TOP bot0  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=1
xcd   TOP botd  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=1
* Half unit at VREF while sampling and at VCM after, so the search rounds
xch   TOP both  sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1

* Replica top plate for the comparator's other input: it is released by the
* same switch, so top-plate injection, kickback and VCM ripple are common mode.
xcr   TOPR VCM  sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 m=1025

* ------------------------------------------------------------------------------
* Top-plate switches
* ------------------------------------------------------------------------------
* 2 um low-Vt pair, about 5 kOhm at ss_cold, so the top plate follows ripple with 40 ns lag
xmtnt TOP  TOPS  VCM VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtpt TOP  TOPSB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtnr TOPR TOPS  VCM VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtpr TOPR TOPSB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bottom-plate switches
* ------------------------------------------------------------------------------
* MSB switches of 4 um settle 4 pF to 0.1 LSB in 200 ns at ss_cold; below bit 7 the
* smallest low-Vt device is already fast enough.
* bit 9
xms9n bot9 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms9p bot9 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr9p bot9 REFB9   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc9n bot9 CM9     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc9p bot9 CMB9    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 8
xms8n bot8 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms8p bot8 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr8p bot8 REFB8   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc8n bot8 CM8     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc8p bot8 CMB8    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 7
xms7n bot7 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms7p bot7 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr7p bot7 REFB7   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc7n bot7 CM7     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc7p bot7 CMB7    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 6
xms6n bot6 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms6p bot6 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr6p bot6 REFB6   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc6n bot6 CM6     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc6p bot6 CMB6    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 5
xms5n bot5 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5p bot5 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr5p bot5 REFB5   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc5n bot5 CM5     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc5p bot5 CMB5    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 4
xms4n bot4 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4p bot4 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4p bot4 REFB4   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc4n bot4 CM4     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc4p bot4 CMB4    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 3
xms3n bot3 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3p bot3 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3p bot3 REFB3   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc3n bot3 CM3     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc3p bot3 CMB3    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 2
xms2n bot2 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2p bot2 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2p bot2 REFB2   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc2n bot2 CM2     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc2p bot2 CMB2    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 1
xms1n bot1 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1p bot1 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr1p bot1 REFB1   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc1n bot1 CM1     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc1p bot1 CMB1    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 0
xms0n bot0 SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms0p bot0 SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr0p bot0 REFB0   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc0n bot0 CM0     VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc0p bot0 CMB0    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummy unit
xmsdn botd SAMP    VDET VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsdp botd SAMPB   VDET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcdn botd SAMPB   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcdp botd SAMP    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half unit
xmrhp both SAMPB   VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmchn both SAMPB   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmchp both SAMP    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads
cwt   TOP  VSS 60f
cwr   TOPR VSS 60f
cwb9  bot9 VSS 32f
cwb8  bot8 VSS 16f
cwb7  bot7 VSS 8f
cwb6  bot6 VSS 4f
cwb5  bot5 VSS 2f
cwb4  bot4 VSS 2f
cwb3  bot3 VSS 2f
cwb2  bot2 VSS 2f
cwb1  bot1 VSS 2f
cwb0  bot0 VSS 2f

.ends sar_dac
