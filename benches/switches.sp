swecyc switches: on-resistance of every switch against the passed level

* passed level ramps 0.4 to 1.2 V in 5 us; each switch passes 20 mV into an ammeter
vsupply vdd 0 {vdd}
vlevel level 0 pwl(0 0.4 100n 0.4 5100n 1.2)

* controls: p1 high (hold) for instance hold; p1 then p2 for the others, so the latches take load and force
vp1 p1 0 pwl(0 {vdd} 50n {vdd} 51n 0)
vp1b p1b 0 pwl(0 0 50n 0 51n {vdd})
vp2 p2 0 pwl(0 0 60n 0 61n {vdd})
vp2b p2b 0 pwl(0 {vdd} 60n {vdd} 61n 0)
vhigh high 0 {vdd}

* hold: x reset, cs to the output, ha to the amplifier, hb to the output
xhold level level level level level level xp_h xn_h cs_p_h cs_n_h level level ha_p_h ha_n_h hb_p_h hb_n_h
+ vrefp vcm vrefn level level level high 0 high 0 0 high 0 high 0 0 0 0 0 vdd 0 swecyc_switches
vx_reset_p level xp_h dc 0.02
vx_reset_n level xn_h dc 0.02
vcs_output_p level cs_p_h dc 0.02
vcs_output_n level cs_n_h dc 0.02
vha_amplifier_p level ha_p_h dc 0.02
vha_amplifier_n level ha_n_h dc 0.02
vhb_output_p level hb_p_h dc 0.02
vhb_output_n level hb_n_h dc 0.02

* amplify with d = +1: x to the amplifier, cs to the references, ha reset, hb to the output
xup vcm vcm level level level level xp_u xn_u cs_p_u cs_n_u level level ha_p_u ha_n_u hb_p_u hb_n_u
+ level vcm level level level level p1 p1b p1 p1b p2 p2b p2 p2b high high 0 0 0 vdd 0 swecyc_switches
vx_amplify_p level xp_u dc 0.02
vx_amplify_n level xn_u dc 0.02
vcs_vrefp_p level cs_p_u dc 0.02
vcs_vrefn_n level cs_n_u dc 0.02
vha_reset_p level ha_p_u dc 0.02
vha_reset_n level ha_n_u dc 0.02
vhb_amplify_p level hb_p_u dc 0.02
vhb_amplify_n level hb_n_u dc 0.02

* amplify with d = 0 and d = -1
xmiddle vcm vcm vcm vcm vrefp vrefp xp_m xn_m cs_p_m cs_n_m vcm vcm ha_p_m ha_n_m hb_p_m hb_n_m
+ vrefp level vrefn vrefp level level p1 p1b p1 p1b p2 p2b p2 p2b 0 high 0 0 0 vdd 0 swecyc_switches
vcs_vcm_p level cs_p_m dc 0.02
vcs_vcm_n level cs_n_m dc 0.02
xdown vcm vcm vcm vcm vrefp vrefp xp_d xn_d cs_p_d cs_n_d vcm vcm ha_p_d ha_n_d hb_p_d hb_n_d
+ level vcm level vrefp level level p1 p1b p1 p1b p2 p2b p2 p2b 0 0 0 0 0 vdd 0 swecyc_switches
vcs_vrefn_p level cs_p_d dc 0.02
vcs_vrefp_n level cs_n_d dc 0.02

* load: hb to the input, amplifier inputs to vcmi, outputs shorted and to vcm, cmfb to vbcm;
* vcm at the short's far side, so that the short and the p output's reset each feed an
* ammeter of their own; xreset measures the n output's reset the same way
xload level level level out_n_l amp_p_l amp_n_l xp_l xn_l cs_p_l cs_n_l level out_n_l ha_p_l ha_n_l hb_p_l hb_n_l
+ vrefp vcm_p_l vrefn level cmfb_l level p1 p1b p1 p1b p2 p2b p2 p2b high high high 0 0 vdd 0 swecyc_switches
vhb_input_p level hb_p_l dc 0.02
vhb_input_n level hb_n_l dc 0.02
vamplifier_reset_p level amp_p_l dc 0.02
vamplifier_reset_n level amp_n_l dc 0.02
voutput_short level out_n_l dc 0.02
voutput_reset_p level vcm_p_l dc 0.02
vcmfb_reset level cmfb_l dc 0.02
xreset level level out_p_r level amp_p_r amp_n_r xp_r xn_r cs_p_r cs_n_r out_p_r level ha_p_r ha_n_r hb_p_r hb_n_r
+ vrefp vcm_n_r vrefn level level level p1 p1b p1 p1b p2 p2b p2 p2b high high high 0 0 vdd 0 swecyc_switches
vout_p_r level out_p_r dc 0.02
voutput_reset_n level vcm_n_r dc 0.02

vrefp vrefp 0 1.15
vcm vcm 0 0.8
vrefn vrefn 0 0.45

.control
set num_threads=1
tran 2n 5100n
let level = v(level)

* name, capacitor served (pF), lowest and highest level passed (V)
set switches = ( x_reset_p 1 1.1 1.2 x_reset_n 1 1.1 1.2 x_amplify_p 1 1.1 1.2 x_amplify_n 1 1.1 1.2 )
set switches = ( $switches ha_amplifier_p 1 1.1 1.2 ha_amplifier_n 1 1.1 1.2 ha_reset_p 1 1.1 1.2 ha_reset_n 1 1.1 1.2 )
set switches = ( $switches amplifier_reset_p 1.6 1.1 1.2 amplifier_reset_n 1.6 1.1 1.2 )
set switches = ( $switches cs_output_p 0.5 0.4 1.2 cs_output_n 0.5 0.4 1.2 cs_vrefp_p 0.5 1.1 1.2 cs_vrefp_n 0.5 1.1 1.2 )
set switches = ( $switches cs_vcm_p 0.5 0.75 0.85 cs_vcm_n 0.5 0.75 0.85 cs_vrefn_p 0.5 0.4 0.5 cs_vrefn_n 0.5 0.4 0.5 )
set switches = ( $switches hb_output_p 1 0.4 1.2 hb_output_n 1 0.4 1.2 hb_amplify_p 1 0.4 1.2 hb_amplify_n 1 0.4 1.2 )
set switches = ( $switches hb_input_p 1 0.4 1.2 hb_input_n 1 0.4 1.2 output_short 0.75 0.4 1.2 )
set switches = ( $switches output_reset_p 1.5 0.75 0.85 output_reset_n 1.5 0.75 0.85 cmfb_reset 3.4 0.55 0.7 )

let worst = 0
set field = 0
foreach item $switches
  if $field = 0
    set name = $item
  end
  if $field = 1
    set cap = $item
  end
  if $field = 2
    set low = $item
  end
  if $field = 3
    let from = 100n + ($low - 0.4)/0.8*5000n
    let to = 100n + ($item - 0.4)/0.8*5000n
    let ron = 0.02/abs(i(v{$name}))
    meas tran ron_max max ron from=$&from to=$&to
    let ron_kohm = ron_max/1000
    let ron_c_ns = ron_max*$cap*1e-3
    echo "ron_{$name}_kohm = $&ron_kohm"
    echo "ron_c_{$name}_ns = $&ron_c_ns"
    if ron_c_ns > worst
      let worst = ron_c_ns
    end
  end
  let field = $field + 1
  if field = 4
    let field = 0
  end
  set field = $&field
end
let worst_ron_c_ns = worst
echo "worst_ron_c_ns = $&worst_ron_c_ns"
.endc
.end
