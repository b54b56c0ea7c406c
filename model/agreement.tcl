# moltia model against the transistor channel

source [file join [file dirname [info script]] extract.tcl]

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set folder $env(SIGNOFF_DIR)
set start [clock milliseconds]

# extract the parameters at this corner
if {[catch {extract::parameters $header $netlist $folder} parameters]} {
    fail $parameters
}

# simulate the transistors and the model at both gain ends
puts "agreement: transistor channel and model in the zt fixture at vctrl_lo and vctrl_hi"
set text [extract::preamble "moltia model against transistors" $header $netlist]
append text [extract::card $parameters]\n
foreach {tag vctrl} {tl vctrl_lo th vctrl_hi} {
    append text [extract::fixture $tag $vctrl "Xchan$tag VDD$tag 0 IREF$tag IN$tag OUT$tag VCTRL$tag moltia"]
}
foreach {tag vctrl} {ml vctrl_lo mh vctrl_hi} {
    append text [extract::fixture $tag $vctrl "N$tag VDD$tag 0 IREF$tag IN$tag OUT$tag VCTRL$tag moltia_model"]
}
append text "
.control
set num_threads=1
set numdgt=10
op
"
set names {}
foreach tag {tl th ml mh} {
    append text "let dc_in_$tag = v(in$tag)\nlet dc_out_$tag = v(out$tag)\nprint dc_in_$tag dc_out_$tag\n"
    lappend names dc_in_$tag dc_out_$tag
}
append text "ac lin 1 1e6 1e6\n"
foreach tag {tl th ml mh} {
    append text "let zt_$tag = db(v(out$tag) / i(vsense$tag))\nprint zt_$tag\n"
    lappend names zt_$tag
}
append text ".endc\n.end"
if {[catch {extract::simulate $folder agreement $text $names} values]} {
    fail $values
}

# check the operating points
set vdd [dict get [extract::corner $header] vdd]
foreach tag {tl th ml mh} {
    set in [dict get $values dc_in_$tag]
    set out [dict get $values dc_out_$tag]
    if {$in < 1.5 || $out < 0.8 || $out > $vdd - 0.2} {
        fail "operating point of $tag off, IN $in V, OUT $out V"
    }
}

# print the figures
set highest [dict get $values zt_tl]
set lowest [dict get $values zt_th]
set model [dict get $values zt_ml]
set modelLowest [dict get $values zt_mh]
set p $parameters
set r7 [expr {1.0 / [extract::g7 [dict get [extract::corner $header] vctrl_hi] [dict get $p vd0] \
                        [dict get $p vth7] [dict get $p beta7] [dict get $p theta7] [dict get $p nvt7]]}]
foreach {name value} [list \
    zt_error_db [expr {abs($model - $highest)}] \
    zt_db $model \
    zt_error_low_db [expr {abs($modelLowest - $lowest)}] \
    zt_low_db $modelLowest \
    zt_transistor_db $highest \
    zt_transistor_low_db $lowest \
    c1_ff [expr {[dict get $p c1] * 1e15}] \
    c2_pf [expr {[dict get $p c2] * 1e12}] \
    cin_ff [expr {[dict get $p cin] * 1e15}] \
    gm1_us [expr {[dict get $p gm1] * 1e6}] \
    rd_kohm [expr {1e-3 / [dict get $p gm4]}] \
    cc_pf [expr {[dict get $p cc] * 1e12}] \
    follower_a [dict get $p a] \
    ro_ohm [dict get $p ro] \
    r7_ohm $r7 \
    gm8_ms [expr {[dict get $p gm8] * 1e3}] \
    drive_rout_kohm [expr {1e-3 / [dict get $p gout]}] \
    xhi_mv [expr {[dict get $p xhi] * 1e3}] \
    xlo_mv [expr {[dict get $p xlo] * 1e3}]] {
    puts [format "%s = %.6g" $name $value]
}
puts "agreement: done in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
