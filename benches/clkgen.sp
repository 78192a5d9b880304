swecyc clkgen: non-overlap, early lead and strobe delay under the switch array and comparators

vsupply vdd 0 {vdd}
vrefp vrefp 0 1.15
vcm vcm 0 0.8
vrefn vrefn 0 0.45

* 1.2 MHz clock with 1 ns edges from a driver of about 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 415.7n 833.3n)
xrclk clk_source clk sky130_fd_pr__res_generic_po w=0.5 l=10

vclock_supply vdd_clock 0 {vdd}
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd_clock 0 swecyc_clkgen

* switch array on the flip-around and hold capacitors, decisions and controls static
xswitches vcm vcm outp outn vrefp vrefp xp xn csp csn outp outn hap han hbp hbn vrefp vcm vrefn vrefp vcm vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn load 0 0 vdd 0 swecyc_switches
xcs_p xp csp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1
xcs_n xn csn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1
xcf_p xp outp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1
xcf_n xn outn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1
xch_p hap hbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1
xch_n han hbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1
xrout_p vcm outp sky130_fd_pr__res_generic_po w=0.5 l=42
xrout_n vcm outn sky130_fd_pr__res_generic_po w=0.5 l=42
vdp dp 0 {vdd}
vdn dn 0 0
vload load 0 {vdd}

* both comparators on the strobe
xdp vcm vcm vrefp vrefn strobe dp_out vdd 0 swecyc_comparator
xdn vcm vcm vrefn vrefp strobe dn_out vdd 0 swecyc_comparator

.control
set num_threads=1
save i(vclock_supply) v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(strobe)
* 0.25 ns step limit: against the 0.1 ns default it moved nonoverlap and the
* early lead by at most 0.11 and 0.08 ns (ff_cold, ss), under a tenth of their
* limits, for a third of the CPU; the default is within 0.005 ns of a converged
* run (0.05 ns, trtol 1, reltol 1e-4) at tt
tran 0.1n 1900n 0 0.25n
meas tran supply find v(vdd) at=1n
let half = supply/2
set half = $&half

* second period: clk rises at 883.3 ns, falls at 1300 ns
meas tran p1_up when v(p1)=$half rise=1 from=850n
meas tran p1b_down when v(p1b)=$half fall=1 from=850n
meas tran p1e_up when v(p1e)=$half rise=1 from=850n
meas tran p1eb_down when v(p1eb)=$half fall=1 from=850n
meas tran p1_down when v(p1)=$half fall=1 from=1250n
meas tran p1b_up when v(p1b)=$half rise=1 from=1250n
meas tran p1e_down when v(p1e)=$half fall=1 from=1250n
meas tran p1eb_up when v(p1eb)=$half rise=1 from=1250n
meas tran p2_up when v(p2)=$half rise=1 from=1250n
meas tran p2b_down when v(p2b)=$half fall=1 from=1250n
meas tran p2e_up when v(p2e)=$half rise=1 from=1250n
meas tran p2eb_down when v(p2eb)=$half fall=1 from=1250n
meas tran p2_down when v(p2)=$half fall=1 from=850n to=1250n
meas tran p2b_up when v(p2b)=$half rise=1 from=850n to=1250n
meas tran p2e_down when v(p2e)=$half fall=1 from=850n to=1250n
meas tran p2eb_up when v(p2eb)=$half rise=1 from=850n to=1250n
meas tran clk_up when v(clk)=$half rise=1 from=850n
meas tran clk_down when v(clk)=$half fall=1 from=1250n
meas tran strobe_reset when v(strobe)=$half fall=1 from=850n
meas tran strobe_up when v(strobe)=$half rise=1 from=850n
meas tran strobe_down when v(strobe)=$half fall=1 from=1700n
meas tran p2_next_down when v(p2)=$half fall=1 from=1700n

* phase 1 ends when its last gate edge is done; phase 2 starts with its first
let edges = unitvec(4)
let edges[0] = p1_down
let edges[1] = p1b_up
let edges[2] = p1e_down
let edges[3] = p1eb_up
let p1_off = vecmax(edges)
let edges = unitvec(4)
let edges[0] = p2_up
let edges[1] = p2b_down
let edges[2] = p2e_up
let edges[3] = p2eb_down
let p2_on = vecmin(edges)
let edges = unitvec(4)
let edges[0] = p2_down
let edges[1] = p2b_up
let edges[2] = p2e_down
let edges[3] = p2eb_up
let p2_off = vecmax(edges)
let edges = unitvec(4)
let edges[0] = p1_up
let edges[1] = p1b_down
let edges[2] = p1e_up
let edges[3] = p1eb_down
let p1_on = vecmin(edges)
let gap_12 = (p2_on - p1_off)*1e9
let gap_21 = (p1_on - p2_off)*1e9
echo "gap_p1_to_p2_ns = $&gap_12"
echo "gap_p2_to_p1_ns = $&gap_21"
let gaps = unitvec(2)
let gaps[0] = gap_12
let gaps[1] = gap_21
let nonoverlap_ns = vecmin(gaps)
echo "nonoverlap_ns = $&nonoverlap_ns"

let lead = unitvec(4)
let lead[0] = 1e9*(p1_down-p1e_down)
let lead[1] = 1e9*(p1b_up-p1eb_up)
let lead[2] = 1e9*(p2_down-p2e_down)
let lead[3] = 1e9*(p2b_up-p2eb_up)
let early_lead_ns = vecmin(lead)
echo "early_lead_ns = $&early_lead_ns"
let skew = unitvec(4)
let skew[0] = 1e9*(p1e_up-p1_up)
let skew[1] = 1e9*(p1eb_down-p1b_down)
let skew[2] = 1e9*(p2e_up-p2_up)
let skew[3] = 1e9*(p2eb_down-p2b_down)
let early_rise_skew_ns = vecmax(abs(skew))
echo "early_rise_skew_ns = $&early_rise_skew_ns"

* comparators decide a fixed delay into p1 and reset when p2 falls
let strobe_delay_ns = (strobe_up - p1_up)*1e9
let strobe_reset_ns = (strobe_reset - p2_down)*1e9
let strobe_fall_ns = (strobe_down - p2_next_down)*1e9
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_reset_ns = $&strobe_reset_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"

* strobe held through the p1-to-p2 gap, and low from p2 falling to the delay
let held_from = p1_down - 5n
let held_to = p2_up + 5n
meas tran strobe_gap_min min v(strobe) from=$&held_from to=$&held_to
let reset_from = strobe_reset + 1n
let reset_to = strobe_up - 1n
meas tran strobe_reset_max max v(strobe) from=$&reset_from to=$&reset_to
let strobe_held_across_gap = 0
if strobe_gap_min > 0.9*supply
  let strobe_held_across_gap = 1
end
let strobe_low_until_delay = 0
if strobe_reset_max < 0.1*supply
  let strobe_low_until_delay = 1
end
echo "strobe_held_across_gap = $&strobe_held_across_gap"
echo "strobe_low_until_delay = $&strobe_low_until_delay"
let clk_to_p2_ns = (p2_up - clk_down)*1e9
echo "clk_to_p2_ns = $&clk_to_p2_ns"

* one clock period, drivers and gate loads included
meas tran clock_current avg i(vclock_supply) from=883.3n to=1716.6n
let power_uw = -clock_current*supply*1e6
echo "power_uw = $&power_uw"
.endc
.end
