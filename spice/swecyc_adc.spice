.include spice/swecyc_core.spice

.subckt swecyc_adc vinp vinn vrefp vcm vrefn ibias clk load force force_up dp dn vdd vss

* vcmi is vrefp: the nfet input pair sits at 1.15 V
xcore amp_inp amp_inn outp outn cmfb cmfb vbcm xp xn csp csn outp outn hap han hbp hbn
+ vcm ibias p1 p1b p2 p2b vdd vss swecyc_core

xswitches vinp vinn outp outn amp_inp amp_inn xp xn csp csn outp outn hap han hbp hbn
+ vrefp vcm vrefn vrefp cmfb vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn load force force_up vdd vss
+ swecyc_switches

* dn is high above -Vref/4: same cell, references exchanged
xcomparator_up outp outn vrefp vrefn strobe dp vdd vss swecyc_comparator
xcomparator_down outp outn vrefn vrefp strobe dn vdd vss swecyc_comparator

xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd vss swecyc_clkgen

* wire loads between blocks
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_amp_inp amp_inp vss 10f
cwire_amp_inn amp_inn vss 10f
cwire_strobe strobe vss 15f
cwire_cmfb cmfb vss 15f
cwire_vbcm vbcm vss 10f
.ends swecyc_adc
