model block parameters: thresholds of the two comparators

* a deck of its own: its short transients would cost 1.4 s a step in
* benches/model_blocks.sp, where the core is solved at every time point

* references and supply as the bench provides them
vvdd vdd 0 {vdd}
vvrefp vrefp_source 0 1.15
vvrefn vrefn_source 0 0.45
xrvrefp vrefp_source vrefp sky130_fd_pr__res_generic_po w=2 l=2
xrvrefn vrefn_source vrefn sky130_fd_pr__res_generic_po w=2 l=2

* OTA outputs: about 4 kOhm closed-loop output impedance and 1.5 pF per side
vinp source_p 0 0.80
vinn source_n 0 0.80
xrsource_p source_p inp sky130_fd_pr__res_generic_po w=0.5 l=42
xrsource_n source_n inn sky130_fd_pr__res_generic_po w=0.5 l=42
xcload_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1
xcload_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1

* strobe from a driver of about 1 kOhm: a first decision sets the latch and the
* second, 20 ns (over three input time constants) later, is read, as in the
* converter where the latch holds the last decision
vstrobe strobe_source 0 pulse(0 {vdd} 2n 0.3n 0.3n 5n 25n)
xrstrobe strobe_source strobe sky130_fd_pr__res_generic_po w=0.5 l=10

* the two comparators of the converter on the same inputs; dn is high above -Vref/4
xcomparator_up inp inn vrefp vrefn strobe dp vdd 0 swecyc_comparator
xcomparator_down inp inn vrefn vrefp strobe dn vdd 0 swecyc_comparator

* sequencer inputs
xload_up_n dp_b dp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_up_p dp_b dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xload_down_n dn_b dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_down_p dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
set record = comparators.record
* tolerances from a convergence run: at the default trtol of 7 the thresholds read
* 4.8 mV inside the converged ones at ff_cold
option trtol=1 reltol=1e-4
save v(vdd) v(dp) v(dn)
echo "" > $record

* 10-step bisection over each 0.70 V window (0.68 mV), a short transient a step with
* the decision of the second strobe read at its end; a bound that never moved
* means the threshold lies outside the window
foreach sign 1 -1
  setplot const
  if $sign > 0
    set side = up
    let low = 0
    let high = 0.70
  else
    set side = down
    let low = -0.70
    let high = 0
  end
  let moved_low = 0
  let moved_high = 0
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alter vinp dc = 0.80 + middle / 2
    alter vinn dc = 0.80 - middle / 2
    tran 0.1n 34n 0 0.5n
    let last = length(v(vdd)) - 1
    if $sign > 0
      let decision = v(dp)[last] / v(vdd)[last]
    else
      let decision = v(dn)[last] / v(vdd)[last]
    end
    set above = 0
    if decision > 0.5
      set above = 1
    end
    destroy $curplot
    setplot const
    if $above = 1
      let high = middle
      let moved_high = 1
    else
      let low = middle
      let moved_low = 1
    end
    let step = step + 1
  end
  let value = (low + high) / 2
  echo "threshold_$side $&value" >> $record
  let value = moved_low * moved_high
  echo "threshold_closed_$side $&value" >> $record
end

echo "complete_comparators 1" >> $record
.endc
.end
