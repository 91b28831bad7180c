# kit-wire.test -- per-unit R/C of the wire pair, its derivation, limits and pi-segment netlists.
source [file join [file dirname [info script]] common.tcl]
package require usfx::kit
package require usfx::wire

set ::wire_cases [file join $::usfx_root tests cases]
set ::wire_rcx [file join $::usfx_shared references skywater-pdk-rcx]

proc wire_read {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
proc wire_kit {} {
    usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)
}
proc wire_errorcode {script} {
    catch {uplevel 1 $script} msg opts
    dict get $opts -errorcode
}

# ---------------------------------------------------------------- per-unit values (kit)

test wire-perunit-1 {met2 over poly: width, space, r, cg, cc per um} -constraints kit -body {
    set pu [usfx::wire::perunit -kit [wire_kit] -layer met2 -under poly]
    lmap k {width_um space_um r_ohm_per_um cg_ff_per_um cc_ff_per_um} { dict get $pu $k }
} -match approx -result {0.14 0.14 0.892857142857 0.044651552 0.113636363636}

test wire-perunit-2 {met2 over poly: the inputs used, from the default extraction style} -constraints kit -body {
    set pu [usfx::wire::perunit -kit [wire_kit]]
    lmap k {layer under sheet_mohm_sq area_af_um2 fringe_af_um sidewall_af_um
            sidewall_offset_um style} { dict get $pu $k }
} -match approx -result {met2 poly 125 24.4968 41.222 50 0.3 ngspice()}

test wire-perunit-3 {Cc/Cg of the min-spaced met2 pair} -constraints kit -body {
    set pu [usfx::wire::perunit -kit [wire_kit]]
    expr {[dict get $pu cc_ff_per_um] / [dict get $pu cg_ff_per_um]}
} -match approx -result 2.54495887705

test wire-perunit-4 {met2 over li1 and over met1} -constraints kit -body {
    set kit [wire_kit]
    lmap u {li1 met1} {
        dict get [usfx::wire::perunit -kit $kit -layer met2 -under $u] cg_ff_per_um
    }
} -match approx -result {0.051536058 0.08578554}

test wire-perunit-5 {no path of this machine in the result} -constraints kit -body {
    set pu [usfx::wire::perunit -kit [wire_kit]]
    list [dict get $pu magic_tech_file] [dict get $pu tech_lef_file]
} -result {sky130A/libs.tech/magic/sky130A.tech sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef}

# ------------------------------------------------- the same numbers by a separate path

# Read one RCX table: dict row -> dict column -> value (empty cells left out).
proc wire_tsv {name} {
    set lines [split [string map [list \r ""] [wire_read [file join $::wire_rcx $name]]] \n]
    set cols [lrange [split [lindex $lines 0] \t] 1 end]
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        set cells [split $line \t]
        foreach col $cols cell [lrange $cells 1 end] {
            if {$col ne "" && [string trim $cell] ne ""} {
                dict set table [lindex $cells 0] $col [string trim $cell]
            }
        }
    }
    return $table
}
# Magic: the defaultsidewall CAP and OFFSET of the default (first) extraction style.
proc wire_magic_sidewall {text types plane} {
    set from [expr {[string first "\nextract\n" $text] + 9}]
    set ext [string range $text $from [expr {[string first "\nend\n" $text $from] - 1}]]
    regexp {(?n)^\s*style\s+\S+\s+variants\s+\(([^)]*)\)} $ext -> first
    set want "($first)"
    set hits {}
    # Chunks that start at a "variants" line; a chunk counts if its list has the default.
    set starts [lmap pair [regexp -all -indices -inline {(?n)^\s*variants\s+\S+} $ext] {
        lindex $pair 0
    }]
    foreach start $starts end [lrange $starts 1 end] {
        set chunk [string range $ext $start [expr {$end eq "" ? "end" : $end - 1}]]
        regexp {variants\s+(\S+)} $chunk -> list
        if {$list ne "*" && [lsearch -exact [split $list ,] $want] < 0} continue
        foreach {- cap off} [regexp -all -inline \
                "\n\\s*defaultsidewall\\s+$types\\s+$plane\\s+(\[0-9.\]+)\[ \\t\]*(\[0-9.\]*)" $chunk] {
            lappend hits [list $cap [expr {$off eq "" ? 0 : $off}]]
        }
    }
    return $hits
}
# LEF: WIDTH and the width-0 entry of the SPACINGTABLE of one layer.
proc wire_lef {text layer} {
    regexp "\nLAYER $layer\n(.*?)\nEND $layer\n" $text -> body
    regexp {\n\s*WIDTH\s+([0-9.]+)\s*;} $body -> w
    regexp {SPACINGTABLE\s+PARALLELRUNLENGTH\s+0\s+WIDTH\s+0\s+([0-9.]+)} $body -> s
    list $w $s
}

test wire-separate-1 {r, cg, cc per um by a separate path, every layer over every layer beneath} -constraints {kit shared} -body {
    set kit [wire_kit]
    set res [wire_tsv resistance-values.tsv]
    set par [wire_tsv capacitance-parallel.tsv]
    set fri [wire_tsv capacitance-fringe-downward.tsv]
    set tech [wire_read [dict get $kit magic_tech]]
    set lef [wire_read [dict get $kit tech_lef]]
    set names {poly Poly li1 {Local interconnect} met1 Metal1 met2 Metal2 met3 Metal3
               met4 Metal4 met5 Metal5}
    set magic {li1 {allli locali} met1 {allm1 metal1} met2 {allm2 metal2}
               met3 {allm3 metal3} met4 {allm4 metal4} met5 {allm5 metal5}}
    set bad {}
    set count 0
    foreach layer {li1 met1 met2 met3 met4 met5} {
        set up [dict get $names $layer]
        lassign [wire_lef $lef $layer] w s
        set hits [wire_magic_sidewall $tech {*}[dict get $magic $layer]]
        if {[llength $hits] != 1} { lappend bad "$layer: [llength $hits] sidewall rules"; continue }
        lassign [lindex $hits 0] cap off
        # mohm/sq -> ohm/sq; aF -> fF.
        set r [expr {[dict get $res $up "Resistivity (mohms/sq)"] / 1000.0 / $w}]
        set cc [expr {$cap / ($s + $off) / 1000.0}]
        foreach under {poly li1 met1 met2 met3 met4} {
            set lo [dict get $names $under]
            if {![dict exists $par $lo $up]} continue
            set cg [expr {([dict get $par $lo $up] * $w + [dict get $fri $up $lo]) / 1000.0}]
            set pu [usfx::wire::perunit -kit $kit -layer $layer -under $under]
            foreach {key want} [list r_ohm_per_um $r cg_ff_per_um $cg cc_ff_per_um $cc] {
                set got [dict get $pu $key]
                if {abs($got - $want) > 1e-6 * abs($want)} {
                    lappend bad "$layer/$under $key: $got, separately $want"
                }
            }
            incr count
        }
    }
    list $count $bad
} -result {21 {}}

test wire-separate-2 {the separate path sees the same default-style rule for met2} -constraints kit -body {
    wire_magic_sidewall [wire_read [dict get [wire_kit] magic_tech]] allm2 metal2
} -result {{50 0.3}}

# -------------------------------------------------------------------- pure parsers

test wire-magic-1 {default style is the first style, first variant; other sections ignored} -body {
    usfx::wire::parse_magic_sidewall [wire_read [file join $::wire_cases wire_mini.tech]] \
        allm2 metal2 mini.tech
} -match approx -result {style first() cap_af 50 offset_um 0.3 line 26}

test wire-magic-2 {missing offset is 0; rule absent from the default style is an error} -body {
    usfx::wire::parse_magic_sidewall [wire_read [file join $::wire_cases wire_mini.tech]] \
        allm3 metal3 mini.tech
} -returnCodes error -result {mini.tech: extract style first() has no defaultsidewall allm3 metal3}

test wire-magic-3 {style without variants, offset absent} -body {
    usfx::wire::parse_magic_sidewall "extract\n style only\n units microns\n defaultsidewall allm2 metal2 40\nend\n" \
        allm2 metal2 t.tech
} -match approx -result {style only cap_af 40 offset_um 0 line 4}

test wire-magic-4 {two rules in the default style} -body {
    usfx::wire::parse_magic_sidewall "extract\n style only\n units microns\n defaultsidewall allm2 metal2 40\n defaultsidewall allm2 metal2 41 0.1\nend\n" \
        allm2 metal2 t.tech
} -returnCodes error -result {t.tech: extract style only has 2 defaultsidewall allm2 metal2 lines}

test wire-magic-5 {lambda units are refused} -body {
    usfx::wire::parse_magic_sidewall "extract\n style only\n units lambda\n defaultsidewall allm2 metal2 40\nend\n" \
        allm2 metal2 t.tech
} -returnCodes error -result {t.tech: extract style only does not use "units microns"}

test wire-magic-6 {no extract section} -body {
    usfx::wire::parse_magic_sidewall "tech\n x\nend\n" allm2 metal2 t.tech
} -returnCodes error -result {t.tech: no extract section}

test wire-lef-1 {SPACINGTABLE: smallest entry; commented SPACING ignored} -body {
    usfx::wire::parse_lef_rules [wire_read [file join $::wire_cases wire_mini.lef]] met1 mini.lef
} -match approx -result {width_um 0.14 space_um 0.17}

test wire-lef-2 {plain SPACING statements} -body {
    usfx::wire::parse_lef_rules [wire_read [file join $::wire_cases wire_mini.lef]] met2 mini.lef
} -match approx -result {width_um 0.15 space_um 0.16}

test wire-lef-3 {layer without WIDTH} -body {
    usfx::wire::parse_lef_rules [wire_read [file join $::wire_cases wire_mini.lef]] met3 mini.lef
} -returnCodes error -result {mini.lef: LAYER met3 has no WIDTH}

test wire-lef-4 {layer not in the LEF} -body {
    usfx::wire::parse_lef_rules [wire_read [file join $::wire_cases wire_mini.lef]] met4 mini.lef
} -returnCodes error -result {mini.lef: no LAYER met4}

test wire-combine-1 {combine is pure: numbers from given rules} -body {
    set pu [usfx::wire::combine met2 poly {width_um 0.2 space_um 0.2} \
        {style s cap_af 40 offset_um 0.2 line 1}]
    lmap k {r_ohm_per_um cg_ff_per_um cc_ff_per_um} { dict get $pu $k }
} -match approx -result {0.625 0.04612136 0.1}

# ------------------------------------------------------------------- bad inputs

test wire-bad-1 {unknown layer} -body {
    usfx::wire::perunit -kit {} -layer met9
} -returnCodes error -result {wire::perunit: unknown -layer "met9" (known: li1, met1, met2, met3, met4, met5)}

test wire-bad-2 {unknown under-layer} -body {
    usfx::wire::perunit -kit {} -layer met2 -under met3
} -returnCodes error -result {wire::perunit: unknown -under "met3" for met2 (the RCX tables list beneath met2: poly, li1, met1)}

test wire-bad-3 {error codes} -body {
    list [wire_errorcode {usfx::wire::perunit -kit {} -layer met9}] \
        [wire_errorcode {usfx::wire::perunit -kit {} -under field}] \
        [wire_errorcode {usfx::wire::pair_netlist -segments 0}]
} -result {{USFX WIRE} {USFX WIRE} {USFX WIRE}}

test wire-bad-4 {kit dict without the tech file} -body {
    usfx::wire::perunit -kit {tech_lef x}
} -returnCodes error -result {wire::perunit: kit dict has no magic_tech}

test wire-bad-5 {zero segments} -body {
    usfx::wire::pair_netlist -segments 0
} -returnCodes error -result {wire::pair_netlist: -segments must be an integer >= 1, got "0"}

test wire-bad-6 {fractional segments} -body {
    usfx::wire::single_netlist -segments 2.5
} -returnCodes error -result {wire::single_netlist: -segments must be an integer >= 1, got "2.5"}

test wire-bad-7 {bad prefix} -body {
    usfx::wire::pair_netlist -segments 2 -victim_prefix 1v
} -returnCodes error -result {wire::pair_netlist: -victim_prefix "1v" must be a letter followed by letters or digits}

test wire-bad-8 {prefixes that differ only in case give the same SPICE names} -body {
    usfx::wire::pair_netlist -segments 2 -victim_prefix v -aggressor_prefix V
} -returnCodes error -result {wire::pair_netlist: element name rv_1 would be used twice}

test wire-bad-9 {prefixes whose node names meet} -body {
    usfx::wire::pair_netlist -segments 10 -victim_prefix v -aggressor_prefix v1
} -returnCodes error -result {wire::pair_netlist: node v10 would belong to two wires; choose other prefixes}

# --------------------------------------------------------------------------- netlists

# Counts of a netlist: elements, resistors, capacitors, distinct nodes other than 0.
proc wire_counts {lines} {
    set r 0; set c 0; set nodes [dict create]
    foreach line $lines {
        switch -- [string index $line 0] { R { incr r } C { incr c } }
        foreach node [lrange $line 1 2] { if {$node ne "0"} { dict set nodes $node 1 } }
    }
    list [llength $lines] $r $c [dict size $nodes]
}
# Sum of the coefficients of one parameter over the capacitors between the given nodes.
proc wire_capsum {lines param {between {}}} {
    set sum 0.0
    foreach line $lines {
        # The raw text, so that the braces SPICE needs are checked too.
        if {![regexp {^(C\S+) (\S+) (\S+) (\S+)$} $line -> name n1 n2 value]} continue
        if {$between ne "" && ![string match $between "$n1 $n2"]} continue
        switch -- $value "\{$param\}" { set sum [expr {$sum + 1}] } \
                         "\{$param/2\}" { set sum [expr {$sum + 0.5}] }
    }
    return $sum
}

test wire-pair-1 {N = 1: elements, resistors, caps, nodes} -body {
    wire_counts [usfx::wire::pair_netlist -segments 1]
} -result {8 2 6 4}

test wire-pair-2 {N = 3} -body {
    wire_counts [usfx::wire::pair_netlist -segments 3]
} -result {18 6 12 8}

test wire-pair-3 {N = 10} -body {
    wire_counts [usfx::wire::pair_netlist -segments 10]
} -result {53 20 33 22}

test wire-pair-4 {total victim, aggressor and coupling cap is N segments' worth} -body {
    lmap n {1 3 10} {
        set l [usfx::wire::pair_netlist -segments $n]
        list [wire_capsum $l cgv_seg {v* 0}] [wire_capsum $l cga_seg {a* 0}] \
            [wire_capsum $l ccx_seg {v* a*}] [wire_capsum $l cgv_seg]
    }
} -result {{1.0 1.0 1.0 1.0} {3.0 3.0 3.0 3.0} {10.0 10.0 10.0 10.0}}

test wire-pair-5 {N = 2 in full, with prefixes} -body {
    usfx::wire::pair_netlist -segments 2 -victim_prefix vic -aggressor_prefix agg
} -result {{Rvic_1 vic0 vic1 {r_seg}} {Rvic_2 vic1 vic2 {r_seg}} {Cgvic_0 vic0 0 {cgv_seg/2}} {Cgvic_1 vic1 0 {cgv_seg}} {Cgvic_2 vic2 0 {cgv_seg/2}} {Ragg_1 agg0 agg1 {r_seg}} {Ragg_2 agg1 agg2 {r_seg}} {Cgagg_0 agg0 0 {cga_seg/2}} {Cgagg_1 agg1 0 {cga_seg}} {Cgagg_2 agg2 0 {cga_seg/2}} {Ccvic_agg_0 vic0 agg0 {ccx_seg/2}} {Ccvic_agg_1 vic1 agg1 {ccx_seg}} {Ccvic_agg_2 vic2 agg2 {ccx_seg/2}}}

test wire-pair-6 {names unique and deterministic; resistors chain 0..N} -body {
    set a [usfx::wire::pair_netlist -segments 10]
    set b [usfx::wire::pair_netlist -segments 10 -victim_prefix v -aggressor_prefix a]
    set names [lmap line $a { string tolower [lindex $line 0] }]
    set chain {}
    foreach line $a { if {[string match Rv_* $line]} { lappend chain [lrange $line 1 2] } }
    list [expr {$a eq $b}] [expr {[llength [lsort -unique $names]] == [llength $names]}] \
        [lindex $chain 0] [lindex $chain end] [llength $chain]
} -result {1 1 {v0 v1} {v9 v10} 10}

test wire-single-1 {one wire: counts for N = 1, 3, 10 and total ground cap} -body {
    lmap n {1 3 10} {
        set l [usfx::wire::single_netlist -segments $n -prefix w]
        list {*}[wire_counts $l] [wire_capsum $l cgv_seg {w* 0}]
    }
} -result {{3 1 2 2 1.0} {7 3 4 4 3.0} {21 10 11 11 10.0}}

test wire-single-2 {one wire, N = 2 in full} -body {
    usfx::wire::single_netlist -segments 2
} -result {{Rv_1 v0 v1 {r_seg}} {Rv_2 v1 v2 {r_seg}} {Cgv_0 v0 0 {cgv_seg/2}} {Cgv_1 v1 0 {cgv_seg}} {Cgv_2 v2 0 {cgv_seg/2}}}

# ------------------------------------------------------------------- limits (pure)

set ::wire_pu {cg_ff_per_um 0.04 cc_ff_per_um 0.1}

test wire-limits-1 {folded load} -body {
    list [usfx::wire::limits $::wire_pu -length_um 100 -factor 2 -pin_cap_ff 1] \
        [usfx::wire::limits $::wire_pu -length_um 100 -factor 0] \
        [usfx::wire::limits $::wire_pu -length_um 0 -factor 3 -pin_cap_ff 2.5]
} -match approx -result {25 4 2.5}

test wire-limits-2 {max length is the inverse of limits} -body {
    set m [usfx::wire::max_length_um $::wire_pu -max_cap_ff 25 -factor 2 -pin_cap_ff 1]
    list $m [usfx::wire::limits $::wire_pu -length_um $m -factor 2 -pin_cap_ff 1]
} -match approx -result {100 25}

test wire-limits-3 {no limit when the folded cap per um is not positive} -body {
    usfx::wire::max_length_um $::wire_pu -max_cap_ff 25 -factor -1
} -returnCodes error -result {wire::max_length_um: folded capacitance per um is -0.06 fF/um at factor -1: no length limit}

test wire-limits-4 {pin cap above max cap} -body {
    usfx::wire::max_length_um $::wire_pu -max_cap_ff 2 -factor 1 -pin_cap_ff 3
} -returnCodes error -result {wire::max_length_um: pin cap 3.0 fF exceeds max cap 2.0 fF}

test wire-limits-5 {bad length, bad factor, missing key} -body {
    list [catch {usfx::wire::limits $::wire_pu -length_um -1 -factor 1} m1] $m1 \
        [catch {usfx::wire::limits $::wire_pu -length_um 1 -factor x} m2] $m2 \
        [catch {usfx::wire::limits {cg_ff_per_um 1} -length_um 1 -factor 1} m3] $m3
} -result {1 {wire::limits: -length_um -1 is below 0} 1 {wire::limits: -factor is not a number: "x"} 1 {wire::limits: per-unit dict has no cc_ff_per_um}}

test wire-limits-6 {with the kit's met2 values} -constraints kit -body {
    set pu [usfx::wire::perunit -kit [wire_kit]]
    usfx::wire::limits $pu -length_um 1000 -factor 1 -pin_cap_ff 2
} -match approx -result 160.287915636

# ------------------------------------------------------------------------ derivation

test wire-derivation-1 {derivation steps carry numbers and units} -constraints kit -body {
    set lines [usfx::wire::derivation [usfx::wire::perunit -kit [wire_kit]]]
    list [lsearch -inline -glob $lines {R = *}] [lsearch -inline -glob $lines {Cg = *}] \
        [lsearch -inline -glob $lines {Cc = *}] [lsearch -inline -glob $lines {Cc/Cg = *}]
} -result {{R = Rsheet / W = 125 mohm/sq / 0.14 um = 0.125 ohm/sq / 0.14 um = 0.892857 ohm/um.} {Cg = Carea*W + Cfringe*1 = 24.4968 aF/um^2 * 0.14 um + 41.222 aF/um * 1 = 3.42955 + 41.222 = 44.6516 aF/um = 0.0446516 fF/um.} {Cc = CAP/(S+OFFSET) = 50 aF / (0.14 um + 0.3 um) = 113.636 aF/um = 0.113636 fF/um.} {Cc/Cg = 0.113636 / 0.0446516 = 2.5450.}}

test wire-derivation-2 {derivation is pure and names the sources} -body {
    set pu [usfx::wire::combine met2 poly {width_um 0.14 space_um 0.14} \
        {style ngspice() cap_af 50 offset_um 0.3 line 7}]
    set lines [usfx::wire::derivation $pu]
    list [llength [lsearch -all -glob $lines {*"Parasitic Layout Extraction", section "Basic Capacitance - Parallel", row "Poly", column "Metal2"*}]] \
        [llength [lsearch -all -glob $lines *shielded*]] \
        [llength [lsearch -all -glob $lines {*line 7, extraction style ngspice()*}]]
} -result {1 1 1}

test wire-derivation-3 {missing key} -body {
    usfx::wire::derivation {layer met2}
} -returnCodes error -result {wire::derivation: per-unit dict has no under}

cleanupTests
