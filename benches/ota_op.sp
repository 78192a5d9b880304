operating point, saturation margins, gm and gain of the OTA with its common-mode feedback
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
xrbias ibias 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
vvcm vcm_source 0 0.80
xrvcm vcm_source vcm sky130_fd_pr__res_generic_po w=2 l=2

* inputs at vcmi; the outputs are held by meters at vcm or at the ends of the swing
vinp inp 0 1.15
vinn inn 0 1.15
vmeter_p outp 0 0.80
vmeter_n outn 0 0.80

* cmfb is held through a poly resistor at the level where the meters carry no common-mode current
vhold hold 0 0.65
xrhold hold cmfb 0 sky130_fd_pr__res_high_po_0p35 l=3000

xota inp inn outp outn cmfb vbcm ibias vdd 0 swecyc_ota
xcmfb outp outn cmfb vcm vbcm 0 vdd vdd 0 vdd 0 swecyc_cmfb

.control
set num_threads=1
set margin_least = 10
set vds = "[vds]"
set vdsat = "[vdsat]"
set ota_devices = ( m.xota.xmtopp.msky130_fd_pr__pfet_01v8 m.xota.xmtopn.msky130_fd_pr__pfet_01v8 m.xota.xmcaspp.msky130_fd_pr__pfet_01v8 m.xota.xmcaspn.msky130_fd_pr__pfet_01v8 m.xota.xmbp.msky130_fd_pr__pfet_01v8 m.xota.xmbcp.msky130_fd_pr__pfet_01v8 m.xota.xmbp2.msky130_fd_pr__pfet_01v8 m.xota.xmreptop.msky130_fd_pr__pfet_01v8 m.xota.xmrepcp.msky130_fd_pr__pfet_01v8 m.xota.xmcasnp.msky130_fd_pr__nfet_01v8 m.xota.xmcasnn.msky130_fd_pr__nfet_01v8 m.xota.xmsinkp.msky130_fd_pr__nfet_01v8 m.xota.xmsinkn.msky130_fd_pr__nfet_01v8 m.xota.xminp.msky130_fd_pr__nfet_01v8 m.xota.xminn.msky130_fd_pr__nfet_01v8 m.xota.xmtail.msky130_fd_pr__nfet_01v8 m.xota.xmbias.msky130_fd_pr__nfet_01v8 m.xota.xmbn1.msky130_fd_pr__nfet_01v8 m.xota.xmbn2.msky130_fd_pr__nfet_01v8 m.xota.xmbcn.msky130_fd_pr__nfet_01v8 m.xota.xmreptail.msky130_fd_pr__nfet_01v8 m.xota.xmrepcn.msky130_fd_pr__nfet_01v8 m.xota.xmrepsink.msky130_fd_pr__nfet_01v8 m.xota.xmrepin.msky130_fd_pr__nfet_01v8_lvt )
set gain_least = 1000

foreach swing 0 0.78 -0.78
  let level_p = 0.8 + $swing / 2
  let level_n = 0.8 - $swing / 2
  alter vmeter_p dc = $&level_p
  alter vmeter_n dc = $&level_n

  * cmfb by secant steps on the common-mode meter current
  set hold_a = 0.55
  set hold_b = 0.75
  alter vhold dc = $hold_a
  op
  let current_a = i(vmeter_p) + i(vmeter_n)
  set current_a = "$&current_a"
  repeat 6
    alter vhold dc = $hold_b
    op
    let current_b = i(vmeter_p) + i(vmeter_n)
    let hold_next = $hold_b - current_b * ($hold_b - $hold_a) / (current_b - $current_a)
    set hold_a = $hold_b
    set current_a = "$&current_b"
    set hold_b = "$&hold_next"
  end
  alter vhold dc = $hold_b
  op
  let common_na = (i(vmeter_p) + i(vmeter_n)) * 1e9
  echo "outp at $&v(outp) V: cmfb $hold_b V, vbcm $&v(vbcm) V, common-mode meter current $&common_na nA"

  * saturation margin of every OTA device
  foreach device $ota_devices
    let margin = abs(@$device$vds) - abs(@$device$vdsat)
    if margin < $margin_least
      set margin_least = "$&margin"
      set margin_device = $device
    end
  end
  if $swing = 0
    let power = (-i(vvdd) + 10u) * v(vdd) * 1000
    set power = "$&power"
  end

  * gain from 1 mV on the inputs and 10 mV on the outputs, both differential
  let input_p = 1.15 + 0.5m
  let input_n = 1.15 - 0.5m
  alter vinp dc = $&input_p
  alter vinn dc = $&input_n
  op
  let input_current = i(vmeter_p) - i(vmeter_n)
  set input_current = "$&input_current"
  let input_p = 1.15 - 0.5m
  let input_n = 1.15 + 0.5m
  alter vinp dc = $&input_p
  alter vinn dc = $&input_n
  op
  let transconductance = abs($input_current - (i(vmeter_p) - i(vmeter_n))) / 2m
  set transconductance = "$&transconductance"
  alter vinp dc = 1.15
  alter vinn dc = 1.15
  let level_p = 0.8 + $swing / 2 + 5m
  let level_n = 0.8 - $swing / 2 - 5m
  alter vmeter_p dc = $&level_p
  alter vmeter_n dc = $&level_n
  op
  let output_current = i(vmeter_p) - i(vmeter_n)
  set output_current = "$&output_current"
  let level_p = 0.8 + $swing / 2 - 5m
  let level_n = 0.8 - $swing / 2 + 5m
  alter vmeter_p dc = $&level_p
  alter vmeter_n dc = $&level_n
  op
  let conductance = abs($output_current - (i(vmeter_p) - i(vmeter_n))) / 20m
  let gain = 20 * log10($transconductance / conductance)
  echo "outp at $&v(outp) V: gm $transconductance S, gain $&gain dB"
  if $swing = 0
    let gm_us = $transconductance * 1e6
    set gm_us = "$&gm_us"
    set gain_zero = "$&gain"
  else
    if gain < $gain_least
      set gain_least = "$&gain"
    end
  end
end

let min_margin_mv = $margin_least * 1000
echo "least margin in $margin_device"
echo "min_margin_mv = $&min_margin_mv"
echo "gm_us = $gm_us"
echo "gain_db = $gain_zero"
echo "gain_swing_db = $gain_least"
echo "power_mw = $power"
.endc
.end
