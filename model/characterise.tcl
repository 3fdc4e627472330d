# lpf_ota characterisation and model ladder

source [file join [file dirname [file normalize [info script]]] card.tcl]

# Environment that signoff gives a command bench
proc corner_setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "card: $name is not set; run this through signoff sim"
    }
    return $env($name)
}

proc characterise {comparison} {
    if {$comparison ni {edge thd}} {
        error "card: compare 'edge' or 'thd', not '$comparison'"
    }
    set corner [corner_setting SIGNOFF_CORNER]
    set header [corner_setting SIGNOFF_HEADER]
    set netlist [corner_setting SIGNOFF_NETLIST]
    set folder [corner_setting SIGNOFF_DIR]
    set vdd [corner_setting SIGNOFF_VDD]
    set root $card::root

    # Block bench of the extracted OTA, biased by lpf_bias
    puts "characterise: block bench at $corner"
    set block [block_figures $folder block "* lpf_ota block bench at $corner" $header $netlist \
        [file join $root benches ota.sp]]

    # Reverse admittance and flicker noise
    puts "characterise: reverse admittance and flicker at $corner"
    set extra [block_figures $folder extra "* lpf_ota card figures at $corner" $header $netlist \
        [file join $root model ota_card.sp]]

    # Card, kept in the run folder and under build
    set parameters [card::parameters $block $extra]
    set card [file join $folder card.spice]
    card::spill $card [card::text $corner $parameters]
    if {$comparison eq "edge"} {
        file mkdir [file join build model cards]
        file copy -force $card [file join build model cards $corner.spice]
        puts "characterise: wrote build/model/cards/$corner.spice"
    }

    # Model ladder: trim search as the ac bench, then the sweep at the code found
    puts "characterise: model ladder at $corner"
    set cells [file join $folder cells_model.spice]
    card::spill $cells [card::without_subckt [card::slurp $netlist] lpf_ota]
    set control [join [list [card::body [file join $root benches trim.inc]] \
        ".control" $card::sweep "let vout = v(outp) - v(outn)" "wrdata ladder_model.txt vout" ".endc"] "\n"]
    set deck [file join $folder ladder_model.sp]
    card::spill $deck [card::ladder_deck "* model ladder at $corner" $header $cells $card $control]
    lassign [card::need [card::figures [card::spice $deck]] trim_code] code
    set code [expr {int($code)}]
    set model_hz [card::edge_hz [file join $folder ladder_model.txt]]

    # Figures of the characterisation
    measure::say trim_code $code
    foreach name {hd3_200_dbc hd3_200_sign hd3_400_dbc hd3_400_sign cm_dc_db cm_ugf_mhz} {
        measure::say $name [lindex [card::need $block $name] 0]
    }
    foreach name {icm2_ua icm2q_ua vcm2_mv vcm2q_mv gm_cmlow_us gm_cmmid_us gm_cmhigh_us ccm_ff cicm_ff gcc_us ccc_ff} {
        measure::say $name [lindex [card::need $extra $name] 0]
    }
    say_card $parameters

    if {$comparison eq "edge"} {
        compare_edge $corner $header $netlist $folder $vdd $code $model_hz
    } else {
        compare_thd $corner $header $netlist $folder $vdd $code $cells $card
    }
}

# Figures of a block deck, run from its operating point
proc block_figures {folder name title header netlist source} {
    set nodesets [card::operating_point $folder ${name}_op $header $netlist [card::elements $source]]
    set deck [file join $folder $name.sp]
    card::spill $deck [join [list $title ".include $header" ".include $netlist" $nodesets \
        [card::body $source] ".end" ""] "\n"]
    card::figures [card::spice $deck]
}

# Transistor ladder's edge at the model's code
proc compare_edge {corner header netlist folder vdd code model_hz} {
    puts "characterise: transistor ladder at $corner, code [card::bits $code]"
    set control [join [list ".control" [card::pins $code $vdd] $card::sweep \
        "let vout = v(outp) - v(outn)" "wrdata ladder_ota.txt vout" ".endc"] "\n"]
    set deck [file join $folder ladder_ota.sp]
    card::spill $deck [card::ladder_deck "* transistor ladder at $corner" $header $netlist "" $control]
    card::spice $deck
    set transistor_hz [card::edge_hz [file join $folder ladder_ota.txt]]
    measure::say edge_model_mhz [expr {$model_hz / 1e6}]
    measure::say edge_ota_mhz [expr {$transistor_hz / 1e6}]
    measure::say edge_error_pct [card::edge_error_pct $model_hz $transistor_hz]
}

# THD of both ladders at the model's code, in the thd bench's fixture and transient, the
# transient at the model's own step
proc compare_thd {corner header netlist folder vdd code cells card} {
    set root $card::root
    set thd {}
    foreach {kind cells card} [list model $cells $card ota $netlist ""] {
        puts "characterise: THD of the $kind ladder at $corner, code [card::bits $code]"
        set control [join [list ".control" [card::pins $code $vdd] \
            [card::with_transient [string map [list thd_out.txt thd_$kind.txt] \
                [card::control [file join $root benches thd.sp]]] $card::thd_tran] \
            ".endc"] "\n"]
        set deck [file join $folder thd_$kind.sp]
        card::spill $deck [card::ladder_deck "* $kind ladder THD at $corner" $header $cells $card $control thd.sp]
        card::spice $deck
        set rows [measure::read_table [file join $folder thd_$kind.txt] 2]
        dict set thd $kind [lindex [measure::thd $rows 2e6 4] 0]
    }
    set thd_error [expr {[dict get $thd model] - [dict get $thd ota]}]
    measure::say model_thd_dbc [dict get $thd model]
    measure::say ota_thd_dbc [dict get $thd ota]
    measure::say thd_error_db $thd_error
    measure::say thd_error_abs_db [expr {abs($thd_error)}]
}

# Card parameters in display units
proc say_card {parameters} {
    dict with parameters {
        measure::say model_gm_us [expr {$gm * 1e6}]
        measure::say model_go_us [expr {$go * 1e6}]
        measure::say model_co_ff [expr {$co * 1e15}]
        measure::say model_ci_ff [expr {$ci * 1e15}]
        measure::say model_cf_ff [expr {$cf * 1e15}]
        measure::say model_tp_ps [expr {$tp * 1e12}]
        measure::say model_tz_ps [expr {$tz * 1e12}]
        measure::say model_c3 $c3
        measure::say model_c5 $c5
        measure::say model_vmax_mv [expr {$vmax * 1e3}]
        measure::say model_kc $kc
        measure::say model_tkz_ns [expr {$tkz * 1e9}]
        measure::say model_tkp_ns [expr {$tkp * 1e9}]
        measure::say model_k2 $k2
        measure::say model_ccm_ff [expr {$ccm * 1e15}]
        measure::say model_gcm_us [expr {$gcm * 1e6}]
        measure::say model_tcm_ns [expr {$tcm * 1e9}]
        measure::say model_tlead_ns [expr {$tlead * 1e9}]
        measure::say model_tlag_ns [expr {$tlag * 1e9}]
        measure::say model_cicm_ff [expr {$cicm * 1e15}]
        measure::say model_gcc_us [expr {$gcc * 1e6}]
        measure::say model_ccc_ff [expr {$ccc * 1e15}]
        measure::say model_nf $nf
        measure::say model_kf_na2 [expr {$kf * 1e18}]
    }
}

if {[catch {characterise [lindex $argv 0]} message]} {
    puts "Error: $message"
    exit 1
}
