# util.tcl -- errors, key-argument parsing, units and number formats for Usfx.
#
# Units inside Usfx: time ps, capacitance fF, resistance ohm, length um, voltage V.
# Conversion to SPICE (s, F) and to Liberty/SPEF/SDF units happens only through the
# procs below, so every boundary names its unit once.

namespace eval ::usfx {
    namespace export fail keys
}

# usfx::fail --
#   Purpose: raise a Usfx error with a machine-readable code.
#   Arguments: code (one word, e.g. KIT, ARGS, SPICE, MEAS, LVS), message (names the
#              cell, arc, net, point and deck where they apply), optional data (a dict,
#              e.g. cell arc point deck: the same as data, carried in the error's return
#              option -usfx, which Tcl keeps in a catch's or try's options dict through
#              every proc level the error passes unchanged).
#   Result: never returns; error with -errorcode {USFX code} (and -usfx data when given).
proc ::usfx::fail {code message {data {}}} {
    if {[dict size $data]} {
        return -code error -level 2 -errorcode [list USFX $code] -usfx $data $message
    }
    return -code error -level 2 -errorcode [list USFX $code] $message
}

# usfx::with_data --
#   Purpose: run a script in the caller's frame; a Usfx error it raises keeps its class,
#            text and errorinfo and gains data (the -usfx return option, as usfx::fail
#            gives it): how a stage names the cell, arc, point and deck of an error raised
#            below it. Any other error is raised as it was.
#   Arguments: data (dict, e.g. cell arc point deck), script.
#   Result: the script's result.
proc ::usfx::with_data {data script} {
    try {
        return [uplevel 1 $script]
    } trap {USFX} {msg opts} {
        dict set opts -usfx $data
        return -options $opts $msg
    }
}

# usfx::keys --
#   Purpose: one parser for key arguments, in the manner of OpenSTA's command layer.
#   Arguments: cmd (name used in messages), argl (list of -key value ...),
#              spec (dict: key -> {required} | {default VALUE} | {flag} | {optional}).
#              Keys are given without the leading dashes; "-key" and "--key" are accepted.
#   Result: dict key -> value (an optional key that is not given is absent, so a
#           value given empty is told from no value). An unknown key, a key without
#           value or a missing required key is an error {USFX ARGS} that names it.
proc ::usfx::keys {cmd argl spec} {
    set out [dict create]
    set n [llength $argl]
    for {set i 0} {$i < $n} {incr i} {
        set word [lindex $argl $i]
        if {![regexp {^--?([A-Za-z][A-Za-z0-9_-]*)$} $word -> key]} {
            ::usfx::fail ARGS "$cmd: unexpected argument \"$word\""
        }
        if {![dict exists $spec $key]} {
            ::usfx::fail ARGS "$cmd: unknown key -$key"
        }
        if {[lindex [dict get $spec $key] 0] eq "flag"} {
            dict set out $key 1
            continue
        }
        incr i
        if {$i >= $n} {
            ::usfx::fail ARGS "$cmd: key -$key needs a value"
        }
        dict set out $key [lindex $argl $i]
    }
    dict for {key how} $spec {
        if {[dict exists $out $key]} continue
        switch -- [lindex $how 0] {
            required { ::usfx::fail ARGS "$cmd: missing -$key" }
            default  { dict set out $key [lindex $how 1] }
            flag     { dict set out $key 0 }
            optional {}
            default  { ::usfx::fail ARGS "$cmd: bad spec for -$key" }
        }
    }
    return $out
}

# usfx::number --
#   Purpose: check that a value is a finite real number.
#   Arguments: what (name for the message, with its unit), value, optional range
#              {min max} (either may be empty for open), inclusive.
#   Result: the value as a double; error {USFX ARGS} naming what otherwise.
proc ::usfx::number {what value {range {}}} {
    if {![::usfx::finite $value]} {
        ::usfx::fail ARGS "$what: not a number: \"$value\""
    }
    set v [expr {double($value)}]
    lassign $range lo hi
    if {$lo ne "" && $v < $lo} { ::usfx::fail ARGS "$what: $value is below $lo" }
    if {$hi ne "" && $v > $hi} { ::usfx::fail ARGS "$what: $value is above $hi" }
    return $v
}

# usfx::median --
#   Purpose: the median of a non-empty list of numbers (the mean of the middle two for an
#            even count). Pure.
proc ::usfx::median {xs} {
    set xs [lsort -real $xs]
    set n [llength $xs]
    if {!$n} { ::usfx::fail ARGS "usfx::median: no values" }
    if {$n % 2} { return [lindex $xs [expr {$n / 2}]] }
    return [expr {([lindex $xs [expr {$n / 2 - 1}]] + [lindex $xs [expr {$n / 2}]]) / 2.0}]
}

# usfx::error_pct --
#   Purpose: the signed % error of a value against its reference, the one rule every
#            model, method, gate and table uses: 100 * (value - reference) / |reference|
#            (positive: the value is above its reference; for a reference below 0 the
#            sign is still that of value - reference). The operations run in that order,
#            so every caller's written figures stay as they were. Pure.
#   Arguments: value, reference (finite numbers; the reference not 0), what (names the
#              caller in messages).
#   Result: percent (a double); {USFX ARGS} naming what and the word for a value or
#           reference that is not a finite number, or a reference of 0.
proc ::usfx::error_pct {value reference {what "signed error"}} {
    if {![::usfx::finite $value]} { ::usfx::fail ARGS "$what: value not a number: \"$value\"" }
    if {![::usfx::finite $reference]} { ::usfx::fail ARGS "$what: reference not a number: \"$reference\"" }
    if {$reference == 0} { ::usfx::fail ARGS "$what: reference is 0: no relative error" }
    return [expr {100.0 * (double($value) - double($reference)) / abs($reference)}]
}

# usfx::finite --
#   Purpose: is a word a plain finite decimal number (no hex, no NaN or Inf)? Pure.
#   Result: 1 or 0.
proc ::usfx::finite {value} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} { return 0 }
    # A decimal word past the double range (1e400) reads as Inf: not finite.
    return [expr {abs(double($value)) < Inf}]
}

# usfx::within --
#   Purpose: check that a value is a finite number inside an accepted range, with one
#            message that names the bad value and the whole range (the command line's
#            refusals).
#   Arguments: what (the value's name, e.g. "usfx point: --length"), value, unit ("" for
#              none), bounds (dict: above X or from X, and upto X (at most) or below X;
#              either side may be absent), why (optional: where the range comes from).
#   Result: the value as a double; error {USFX ARGS} "WHAT: VALUE UNIT is outside the
#           accepted range: RANGE (WHY)" otherwise ("is not a number" for a word that is
#           not a finite number).
proc ::usfx::within {what value unit bounds {why {}}} {
    set range [::usfx::range_text $unit $bounds]
    set tail [expr {$why eq "" ? "" : " ($why)"}]
    set u [expr {$unit eq "" ? "" : " $unit"}]
    if {![::usfx::finite $value]} {
        ::usfx::fail ARGS "$what: \"$value\" is not a number (accepted: $range)$tail"
    }
    set v [expr {double($value)}]
    set ok 1
    dict for {k b} $bounds {
        switch -- $k {
            above { if {!($v > $b)} { set ok 0 } }
            from  { if {!($v >= $b)} { set ok 0 } }
            upto  { if {!($v <= $b)} { set ok 0 } }
            below { if {!($v < $b)} { set ok 0 } }
            default { ::usfx::fail ARGS "usfx::within: bad bound $k" }
        }
    }
    if {!$ok} {
        ::usfx::fail ARGS "$what: [string trim $value]$u is outside the accepted range: $range$tail"
    }
    return $v
}

# usfx::range_text --
#   Purpose: an accepted range in words ("above 0 and at most 1200 ps"). Pure.
#   Arguments: unit ("" for none), bounds (as usfx::within). Bounds are printed with up
#              to 6 significant digits.
#   Result: text.
proc ::usfx::range_text {unit bounds} {
    set words {above "above" from "from" upto "at most" below "below"}
    set parts {}
    foreach k {above from upto below} {
        if {[dict exists $bounds $k]} {
            lappend parts "[dict get $words $k] [format %.6g [dict get $bounds $k]]"
        }
    }
    if {![llength $parts]} { set parts {"any number"} }
    return "[join $parts { and }][expr {$unit eq "" ? "" : " $unit"}]"
}

# usfx::count --
#   Purpose: check that a word is a whole number from 1 (a count: workers, rounds), in
#            plain decimal digits (no sign but +, no fraction, no hex or octal).
#   Arguments: what (the value's name), value.
#   Result: the integer; error {USFX ARGS} naming the value and the accepted range.
proc ::usfx::count {what value} {
    if {![regexp {^\s*\+?([0-9]+)\s*$} $value -> digits] || [scan $digits %d n] != 1 || $n < 1} {
        ::usfx::fail ARGS "$what: \"$value\" is not a whole number from 1 (accepted: 1, 2, 3, ...)"
    }
    return $n
}

# usfx::out_dir --
#   Purpose: check, before anything is made, that an output folder can be made or
#            written: the path is not an existing file, no folder on its way is a file,
#            and the nearest existing folder on its way takes a new file (probed with a
#            file made and removed at once, which holds for every user, root too).
#   Arguments: what (the key's name, e.g. "usfx run: --out"), path.
#   Result: the normalised path (nothing is made); error {USFX ARGS} naming the path and
#           what is accepted.
proc ::usfx::out_dir {what path} {
    set accepted "accepted: an existing folder that can be written, or a new one in such a folder"
    if {[string trim $path] eq ""} { ::usfx::fail ARGS "$what: an empty path ($accepted)" }
    set p [file normalize $path]
    if {[file exists $p] && ![file isdirectory $p]} {
        ::usfx::fail ARGS "$what: $path is an existing file, not a folder ($accepted)"
    }
    set d $p
    while {![file exists $d]} {
        set up [file dirname $d]
        if {$up eq $d} break
        set d $up
    }
    if {![file isdirectory $d]} {
        ::usfx::fail ARGS "$what: $path lies under $d, an existing file, not a folder ($accepted)"
    }
    if {[catch {file tempfile probe [file join $d .usfx-probe]} fh]} {
        ::usfx::fail ARGS "$what: $path cannot be written: $d takes no new file ($accepted)"
    }
    close $fh
    file delete $probe
    return $p
}

# usfx::oneof --
#   Purpose: check that a value is one of a fixed set of words.
#   Result: the value; error {USFX ARGS} naming what and the allowed words otherwise.
proc ::usfx::oneof {what value allowed} {
    if {$value ni $allowed} {
        ::usfx::fail ARGS "$what: \"$value\" is not one of [join $allowed {, }]"
    }
    return $value
}

# Unit conversions: the one place where Usfx changes units.
#   ps -> s, fF -> F for SPICE; s -> ps, F -> fF back; ps -> ns, fF -> pF for Liberty.
proc ::usfx::ps2s  {ps} { expr {double($ps) * 1e-12} }
proc ::usfx::s2ps  {s}  { expr {double($s) * 1e12} }
proc ::usfx::ff2f  {ff} { expr {double($ff) * 1e-15} }
proc ::usfx::f2ff  {f}  { expr {double($f) * 1e15} }
proc ::usfx::ps2ns {ps} { expr {double($ps) * 1e-3} }
proc ::usfx::ns2ps {ns} { expr {double($ns) * 1e3} }
proc ::usfx::ff2pf {ff} { expr {double($ff) * 1e-3} }
proc ::usfx::pf2ff {pf} { expr {double($pf) * 1e3} }
proc ::usfx::af2ff {af} { expr {double($af) * 1e-3} }
proc ::usfx::mohm2ohm {mohm} { expr {double($mohm) * 1e-3} }

# usfx::fmt --
#   Purpose: fixed number formats for writers, so samples compare exactly.
#   Arguments: digits after the point, value.
#   Result: the formatted string ("-0.000" is written as "0.000").
proc ::usfx::fmt {digits value} {
    set s [format "%.${digits}f" $value]
    if {[regexp {^-0\.?0*$} $s]} { set s [string range $s 1 end] }
    return $s
}

# usfx::write_text --
#   Purpose: write a text file with LF line ends (the one writer of output files).
#   Arguments: path, text. Result: the path.
proc ::usfx::write_text {path text} {
    set fh [open $path w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    return $path
}

package provide usfx::util 0.1
