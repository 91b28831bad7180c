# sdc.tcl -- the SDC the STA scripts use to time the macro pin nets.
#
# Built only from the job's sign-off constraints (usfx::config::job: sdc, derate, limits,
# from usfx::config's variables of those names); nothing is read from ../shared. The text is:
#   create_clock      a virtual clock (no source pin): name and period from config sdc
#   set_input_delay   one line per input port, relative to the virtual clock
#   set_output_delay  one line per output port, relative to the virtual clock
#   set_timing_derate -late, then -early, from config derate
#   set_max_transition on the current design, from config limits max_transition_ns
# Units: OpenSTA takes SDC times in the Liberty's time_unit, which is ns for every Liberty
# Usfx writes and for the kit's; so times here are ns (the config keys say so), written
# with 3 digits after the point (1 ps). Derates are plain factors, 3 digits.
# A value the fixed format would round is refused, so the text always holds the
# config's value exactly.
# Port names must be plain (letters, digits, "_"): get_ports takes patterns, and a bus
# bit "d[0]" would be a glob character class there.

package require usfx::util

namespace eval ::usfx::sdc {
    # Digits after the point for times (ns) and derates.
    variable digits 3
}

# usfx::sdc::Name --
#   Purpose: check a plain SDC object name (port or clock). Pure.
#   Arguments: what (for the message), name.
#   Result: the name; {USFX ARGS} naming what and the name otherwise.
proc ::usfx::sdc::Name {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        ::usfx::fail ARGS "usfx::sdc::text: $what \"$name\" is not a plain name (letters, digits, _)"
    }
    return $name
}

# usfx::sdc::Fixed --
#   Purpose: a number in the fixed format, refusing one the format would change. Pure.
#   Arguments: what (names the config variable and key, with its unit), value,
#              range {min max} as usfx::number (empty for open).
#   Result: the formatted string; {USFX ARGS} naming what otherwise.
proc ::usfx::sdc::Fixed {what value range} {
    variable digits
    set v [::usfx::number "usfx::sdc::text: $what" $value $range]
    set s [::usfx::fmt $digits $v]
    if {double($s) != $v} {
        ::usfx::fail ARGS "usfx::sdc::text: $what: $value does not fit the format ($digits digits after the point)"
    }
    return $s
}

# usfx::sdc::Get --
#   Purpose: one key of a config dict, or {USFX ARGS} naming the variable and key.
proc ::usfx::sdc::Get {var d key} {
    if {[catch {dict exists $d $key} has] || !$has} {
        ::usfx::fail ARGS "usfx::sdc::text: config $var has no $key"
    }
    return [dict get $d $key]
}

# usfx::sdc::Ports --
#   Purpose: check the -ports dict. Pure.
#   Arguments: ports (dict inputs {NAME ...} outputs {NAME ...}).
#   Result: list {inputs outputs}. {USFX ARGS} for a value that is not a dict, a missing
#           or unknown key, a name that is not plain, or a port named twice.
proc ::usfx::sdc::Ports {ports} {
    if {[catch {dict size $ports}]} {
        ::usfx::fail ARGS "usfx::sdc::text: -ports is not a dict: \"$ports\""
    }
    dict for {key -} $ports {
        if {$key ni {inputs outputs}} {
            ::usfx::fail ARGS "usfx::sdc::text: -ports has unknown key $key (keys: inputs, outputs)"
        }
    }
    set seen [dict create]
    set out {}
    foreach key {inputs outputs} {
        if {![dict exists $ports $key]} {
            ::usfx::fail ARGS "usfx::sdc::text: -ports has no key $key"
        }
        set names [dict get $ports $key]
        if {[catch {llength $names}]} {
            ::usfx::fail ARGS "usfx::sdc::text: -ports $key is not a list"
        }
        foreach name $names {
            Name "port" $name
            if {[dict exists $seen $name]} {
                ::usfx::fail ARGS "usfx::sdc::text: port $name is named twice (in [dict get $seen $name] and $key)"
            }
            dict set seen $name $key
        }
        lappend out $names
    }
    return $out
}

# usfx::sdc::Text --
#   Purpose: the SDC text from explicit settings. Pure.
#   Arguments: sdc (dict clock_name clock_period_ns input_delay_ns output_delay_ns),
#              derate (dict late early), limits (dict with max_transition_ns),
#              ports (dict inputs {...} outputs {...}).
#   Result: SDC text, one command a line, in the order of the file comment above; ports
#           in the order given. Times ns, 3 digits; derates 3 digits.
#           {USFX ARGS} naming the variable and key of a missing or bad value.
proc ::usfx::sdc::Text {sdc derate limits ports} {
    lassign [Ports $ports] inputs outputs
    set clock [Name "clock name" [Get sdc $sdc clock_name]]
    set period [Fixed "sdc clock_period_ns" [Get sdc $sdc clock_period_ns] {0 {}}]
    if {$period <= 0} {
        ::usfx::fail ARGS "usfx::sdc::text: sdc clock_period_ns: [Get sdc $sdc clock_period_ns] is not above 0"
    }
    set din [Fixed "sdc input_delay_ns" [Get sdc $sdc input_delay_ns] {}]
    set dout [Fixed "sdc output_delay_ns" [Get sdc $sdc output_delay_ns] {}]
    set late [Fixed "derate late" [Get derate $derate late] {0 {}}]
    set early [Fixed "derate early" [Get derate $derate early] {0 {}}]
    set maxtr [Fixed "limits max_transition_ns" [Get limits $limits max_transition_ns] {0 {}}]
    foreach {what v} [list "derate late" $late "derate early" $early \
                          "limits max_transition_ns" $maxtr] {
        if {$v <= 0} { ::usfx::fail ARGS "usfx::sdc::text: $what: $v is not above 0" }
    }
    set t "# SDC written by Usfx (lib/usfx/sdc.tcl). Units: ns (the Liberty's time_unit).\n"
    append t "create_clock -name $clock -period $period\n"
    foreach p $inputs {
        append t "set_input_delay $din -clock $clock \[get_ports {$p}\]\n"
    }
    foreach p $outputs {
        append t "set_output_delay $dout -clock $clock \[get_ports {$p}\]\n"
    }
    append t "set_timing_derate -late $late\n"
    append t "set_timing_derate -early $early\n"
    append t "set_max_transition $maxtr \[current_design\]\n"
    return $t
}

# usfx::sdc::text --
#   Purpose: the SDC for the STA scripts that time the macro pin nets, from the job's
#            sign-off constraints (usfx::config::job: sdc, derate, limits).
#   Arguments: -ports DICT (required): dict inputs {PORT ...} outputs {PORT ...}; either
#              list may be empty; names plain (letters, digits, _), each port once.
#              -job JOB (required): the job dict.
#   Result: SDC text (see the file comment): virtual clock, input and output delays,
#           late and early derates, max transition. Times ns (3 digits), derates 3 digits.
#           {USFX ARGS} for a bad key, port or config value, naming it.
proc ::usfx::sdc::text {args} {
    set o [::usfx::keys usfx::sdc::text $args {ports required job required}]
    set job [dict get $o job]
    return [Text [dict get $job sdc] [dict get $job derate] [dict get $job limits] \
                [dict get $o ports]]
}

package provide usfx::sdc 0.1
