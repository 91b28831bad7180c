# sta-sta.test -- OpenSTA and Yosys read what the writers write.
# Runs sta and yosys (both on PATH); run folders go to a scratch folder outside the repo.
source [file join [file dirname [info script]] common.tcl]
package require usfx::liberty
package require usfx::spef
package require usfx::sdf
package require usfx::verilog
package require usfx::sta

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-sta-test-[pid]]
file delete -force $::scratch
file mkdir $::scratch
set ::lib [usfx::liberty::write_file [file join $::scratch small.lib] [lib_case]]
set ::case [two_inst]
set ::v [usfx::verilog::write_file [file join $::scratch two_inst.v] [dict get $::case verilog]]
set ::spef [usfx::spef::write_file [file join $::scratch two_inst.spef] [dict get $::case spef]]
set ::spef_min [usfx::spef::write_file [file join $::scratch two_inst_min.spef] [dict get $::case spef_min]]
set ::sdf [usfx::sdf::write_file [file join $::scratch two_inst.sdf] [dict get $::case sdf]]
# Constraints for the arrival reports: arrivals from port a only (sleep held at 0).
set ::sdc {create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports a]
set_case_analysis 0 [get_ports sleep]}

test sta-verilog-1 {the two-instance netlist equals the committed sample} -body {
    string equal [readfile $::v] [readfile [file join $::usfx_root tests cases two_inst.v]]
} -result 1

test sta-verilog-2 {a net that is neither port nor wire is refused} -body {
    set vd [dict get $::case verilog]
    dict set vd wires {}
    usfx::verilog::text $vd
} -returnCodes error -result {verilog: module two_inst instance u_drv pin X: net "pin_net" is neither a port nor a wire}

test sta-liberty-1 {OpenSTA reads the written Liberty with no error or warning} -body {
    set r [usfx::sta::read_check -dir [file join $::scratch lib] -liberty [list $::lib] \
               -commands {report_lib_cell usfx_small_tt_025C_1v80/usfx_inputisolatch_1}]
    list [file exists [dict get $r log]] [regexp {Latch D to Q} [dict get $r text]] \
        [regexp {Latch En to Q} [dict get $r text]]
} -result {1 1 1}

test sta-liberty-2 {a broken Liberty (row with too few values) fails the log check} -body {
    set text [readfile $::lib]
    set broken [string map {{values ("0.0612000, 0.0804000, 0.1409000"} {values ("0.0612000, 0.0804000"}} $text]
    if {$broken eq $text} { error "test Liberty did not change" }
    set path [write_text [file join $::scratch broken.lib] $broken]
    catch {usfx::sta::read_check -dir [file join $::scratch broken] -liberty [list $path]} msg opts
    list [dict get $opts -errorcode] \
        [string match "sta: [file join $::scratch broken sta.log]: Warning*broken.lib line *, cell_rise row has 2 columns but axis has 3." $msg]
} -result {{USFX STA} 1}

test sta-read-1 {OpenSTA reads netlist, SPEF and SDF of the two-instance case cleanly} -body {
    set r [usfx::sta::read_check -dir [file join $::scratch read] -liberty [list $::lib] \
               -verilog $::v -top two_inst -spef $::spef -sdf $::sdf \
               -commands {report_annotated_delay
report_parasitic_annotation -report_unannotated}]
    set t [dict get $r text]
    # All SDF arcs annotated; the driver of pin_net (u_drv/X) has parasitics.
    list [regexp {cell arcs\s+4\s+4\s+0} $t] [regexp {internal net arcs\s+1\s+1\s+0} $t] \
        [regexp {Found 4 unannotated drivers} $t] [regexp {u_drv/X} $t]
} -result {1 1 1 0}

test sta-read-2 {read_spef -max/-min: both sides annotated} -body {
    set r [usfx::sta::read_check -dir [file join $::scratch read2] -liberty [list $::lib] \
               -verilog $::v -top two_inst -spef $::spef -spef_min $::spef_min]
    set s [readfile [file join $::scratch read2 sta.tcl]]
    list [regexp {read_spef -max \S+two_inst.spef} $s] [regexp {read_spef -min \S+two_inst_min.spef} $s]
} -result {1 1}

test sta-read-3 {-spef_min needs -spef} -body {
    usfx::sta::read_check -dir [file join $::scratch read3] -liberty [list $::lib] \
        -verilog $::v -top two_inst -spef_min $::spef_min
} -returnCodes error -result {usfx::sta::read_check: -spef_min needs -spef (the max parasitics)}

test sta-arrival-1 {SDF (min::max): min analysis sees min, max analysis sees max} -body {
    set r [usfx::sta::report_arrivals -dir [file join $::scratch arr_sdf] -liberty [list $::lib] \
               -verilog $::v -top two_inst -sdf $::sdf -commands $::sdc -pins {u_drv/X u_rcv/D}]
    # u_drv A->X rise {70 90} fall {85 110}; wire rise {4 9} fall {5 11}.
    concat [dict get $r u_drv/X] [dict get $r u_rcv/D]
} -match approx -result {min_rise 70 min_fall 85 max_rise 90 max_fall 110 min_rise 74 min_fall 90 max_rise 99 max_fall 121}

test sta-arrival-2 {read_spef -max/-min: each side sees its own parasitics} -body {
    set args [list -liberty [list $::lib] -verilog $::v -top two_inst -commands $::sdc -pins {u_rcv/D}]
    set both [usfx::sta::report_arrivals -dir [file join $::scratch arr_both] {*}$args \
                  -spef $::spef -spef_min $::spef_min]
    set max [usfx::sta::report_arrivals -dir [file join $::scratch arr_max] {*}$args -spef $::spef]
    set min [usfx::sta::report_arrivals -dir [file join $::scratch arr_min] {*}$args -spef $::spef_min]
    set b [dict get $both u_rcv/D]
    list [expr {abs([dict get $b max_rise] - [dict get $max u_rcv/D max_rise]) < 1e-3}] \
        [expr {abs([dict get $b min_rise] - [dict get $min u_rcv/D min_rise]) < 1e-3}] \
        [expr {[dict get $b max_rise] > [dict get $b min_rise] + 10}]
} -result {1 1 1}

test sta-yosys-1 {Yosys maps AND-NOT, OR and latch onto the library's cells} -body {
    set r [usfx::sta::yosys_map -dir [file join $::scratch yosys] -liberty [list $::lib] \
               -design [list [file join $::usfx_root designs andnot_or_latch.v]] \
               -top andnot_or_latch]
    set cells [dict get $r cells]
    set names {}
    foreach c [dict get [lib_case] cells] { lappend names [dict get $c name] }
    set foreign {}
    dict for {c n} $cells { if {$c ni $names} { lappend foreign $c } }
    list $foreign [dict get $cells usfx_inputisolatch_1] \
        [expr {[dict get $cells usfx_isobufsrc_1] >= 1}] [file exists [dict get $r netlist]]
} -result {{} 1 1 1}

test sta-yosys-2 {a Yosys error fails {USFX YOSYS}} -body {
    catch {usfx::sta::yosys_map -dir [file join $::scratch yosys2] -liberty [list $::lib] \
               -design [list [file join $::usfx_root designs andnot_or_latch.v]] \
               -top no_such_module} msg opts
    list [dict get $opts -errorcode] [string match {yosys: *yosys.log: ERROR: *no_such_module*} $msg]
} -result {{USFX YOSYS} 1}

test sta-yosys-read-1 {Yosys reads the written Liberty: every cell of it and no other, no error or warning} -body {
    set r [usfx::sta::yosys_read -dir [file join $::scratch yread] -liberty [list $::lib]]
    set names [lsort [lmap c [dict get [lib_case] cells] {dict get $c name}]]
    list [expr {[dict get $r cells] eq $names}] [regexp -nocase {warning|error} [readfile [dict get $r log]]]
} -result {1 0}

test sta-yosys-read-2 {Yosys reading a garbled Liberty fails {USFX YOSYS} naming the log's line: a function of a pin the cell does not have, a library with no cell, a missing file} -body {
    set t [readfile $::lib]
    set bad [write_text [file join $::scratch bad_fn.lib] [string map {{"(A&!SLEEP)"} {"(A&!NOSUCH)"}} $t]]
    set none [write_text [file join $::scratch no_cell.lib] "library (empty) \{\n  delay_model : table_lookup;\n\}\n"]
    set out {}
    foreach f [list $bad $none [file join $::scratch missing.lib]] {
        catch {usfx::sta::yosys_read -dir [file join $::scratch yread_bad] -liberty [list $f]} msg opts
        lappend out [dict get $opts -errorcode] [regexp {^yosys: .*(ERROR: .*NOSUCH|no cell read|no Liberty )} $msg]
    }
    set out
} -result {{USFX YOSYS} 1 {USFX YOSYS} 1 {USFX YOSYS} 1}

file delete -force $::scratch
cleanupTests
