* supply, references and bias as the bench provides them
vvdd vdd 0 pwl(0 0 100n {vdd})
vvrefp vrefp_source 0 1.15
vvcm vcm_source 0 0.80
vvrefn vrefn_source 0 0.45
* reference drivers: 50 ohm outputs
xrvrefp vrefp_source vrefp sky130_fd_pr__res_generic_po w=2 l=2
xrvcm vcm_source vcm sky130_fd_pr__res_generic_po w=2 l=2
xrvrefn vrefn_source vrefn sky130_fd_pr__res_generic_po w=2 l=2
* 10 uA into ibias, with about 3 MOhm of source resistance
ibias 0 ibias 10u
xrbias ibias 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
