# char-latchkit.test -- the receiver latch's setup_falling, hold_falling and min_pulse_width
# beside the kit's at the same index points (usfx::latchkit, usfx::kit::constraint, report
# section 13; compared, not gated).
#
# The section's numbers are held to Usfx's written Liberty and to the kit's Liberty, both
# read through the tests' own reader (tests/libread.tcl: its tokenizer and its lookup),
# never through the code under test. The kit's latch is read from an extract of the kit's
# Liberty (its header and the latch's cell group, as the kit writes them). The lookup off
# the kit's grid is held to libread's bilinear and linear lookups on synthetic tables
# whose corners all differ; garbled inputs (a kit table or arc missing, a Usfx value
# missing, non-numeric or inf, a point outside the kit's grid) fail naming the item.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libread.tcl]
package require usfx::kit
package require usfx::latchkit
package require usfx::report

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set lk_kit [usfx::kit::locate -name sky130A -pdk_root $pdk]
set lk_pvt tt_025C_1v80
set lk_short lpflow_inputisolatch_1
set lk_full sky130_fd_sc_hd__lpflow_inputisolatch_1
set lk_seq [dict get [usfx::cells::plan $lk_short] seq]

# lk_read -- a file's text.
proc lk_read {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# lk_extract --
#   Purpose: the kit's Liberty cut down to its header (everything before its first cell)
#            and the latch's cell group, closed as a library: text the tests' reader reads
#            in milliseconds. map (optional): a string map applied to the latch's group (a
#            planted garble).
#   Result: text.
proc lk_extract {{map {}}} {
    set text [lk_read [usfx::kit::liberty $::lk_kit $::lk_pvt]]
    set a [string first "\n    cell (\"$::lk_full\")" $text]
    set b [string first "\n    cell (" $text [expr {$a + 10}]]
    set h [string first "\n    cell (" $text]
    if {$a < 0 || $b < 0 || $h < 0} { error "the kit's Liberty has no cell $::lk_full followed by another" }
    return "[string range $text 0 $h][string map $map [string range $text $a+1 $b]]\}\n"
}

# lk_synkit --
#   Purpose: a kit dict whose Liberty is text, in a folder of its own (usfx::kit reads a
#            Liberty once per path, so each planted text gets its own folder).
#   Arguments: name (folder), text.
#   Result: the kit dict (name, library, liberty_dir).
proc lk_synkit {name text} {
    set dir [file join [tcltest::temporaryDirectory] latchkit_$name]
    file mkdir $dir
    set fh [open [file join $dir sky130_fd_sc_hd__$::lk_pvt.lib] w]
    puts -nonewline $fh $text
    close $fh
    return [dict create name syn_$name library sky130_fd_sc_hd liberty_dir $dir]
}
proc lk_synkit_cleanup {} {
    foreach d [glob -nocomplain -directory [tcltest::temporaryDirectory] latchkit_*] { file delete -force $d }
}

# The kit's latch through the tests' reader.
set lk_exfile [file join [tcltest::temporaryDirectory] latchkit_extract.lib]
set fh [open $lk_exfile w]
puts -nonewline $fh [lk_extract]
close $fh
set lk_kitcell [libread::cell_of [libread::read $lk_exfile] $lk_full]
file delete $lk_exfile

# lk_arc --
#   Purpose: a read cell's arc of a timing type (libread's dicts).
proc lk_arc {cell pin type} {
    foreach t [dict get [libread::pin_of $cell $pin] timing] {
        if {[dict get $t timing_type] eq $type} { return $t }
    }
    error "cell [dict get $cell name] pin $pin has no $type arc"
}

# lk_syncell --
#   Purpose: a synthetic Usfx latch cell dict (the shape usfx::charlib and libread give):
#            D's setup_falling and hold_falling and SLEEP_B's min_pulse_width on the given
#            indexes, every value distinct (base + 10*i + j, per table).
#   Arguments: i1 (index_1, ps), i2 (index_2), mpw (min_pulse_width's index_1).
proc lk_syncell {i1 i2 mpw} {
    set ts {}
    set base 0
    foreach type {setup_falling hold_falling} {
        set a [dict create related_pin SLEEP_B timing_type $type index_1_ps $i1 index_2_ps $i2 violation_delay_degrade_pct 10.0]
        foreach tab {rise_constraint fall_constraint} {
            incr base 100
            set rows {}
            set i 0
            foreach x $i1 {
                set row {}
                set j 0
                foreach y $i2 { lappend row [expr {$base + 10.0 * $i + $j}]; incr j }
                lappend rows $row
                incr i
            }
            dict set a $tab $rows
        }
        lappend ts $a
    }
    set m [dict create related_pin SLEEP_B timing_type min_pulse_width index_1_ps $mpw \
        rise_constraint [lmap x $mpw {expr {900.0 + $x}}] violation_delay_degrade_pct 10.0]
    return [dict create name $::lk_full pins [list \
        [dict create name D direction input timing $ts] \
        [dict create name SLEEP_B direction input timing [list $m]] \
        [dict create name Q direction output timing {}]]]
}

# lk_set_arc --
#   Purpose: a cell dict with one arc's key set (or removed, value "-remove").
proc lk_set_arc {cell pin type key value} {
    set pins {}
    foreach p [dict get $cell pins] {
        if {[dict get $p name] eq $pin} {
            dict set p timing [lmap t [dict get $p timing] {
                if {[dict get $t timing_type] eq $type} {
                    if {$value eq "-remove"} { set t [dict remove $t $key] } else { dict set t $key $value }
                }
                set t
            }]
        }
        lappend pins $p
    }
    dict set cell pins $pins
    return $cell
}

# A synthetic kit table of 3 x 3 whose corners all differ (not a plane: bilinear and
# planar interpolation differ inside a cell), and a 1-D one.
set lk_tab2 {index_1_ps {10.0 500.0 1500.0} index_2_ps {20.0 400.0 1200.0}
    values_ps {{1.0 7.0 40.0} {-13.0 11.0 90.0} {250.0 -31.0 17.0}}}
set lk_tab1 {index_1_ps {10.0 500.0 1500.0} values_ps {300.0 800.0 2600.0}}

# ------------------------------------------------------------------ the kit's reader

test latchkit-kit-1 {kit::constraint reads the kit latch's setup_falling, hold_falling and min_pulse_width tables and their push-out as the tests' own reader reads them} -body {
    set bad {}
    foreach {pin type} {D setup_falling D hold_falling SLEEP_B min_pulse_width} {
        set k [usfx::kit::constraint -kit $lk_kit -pvt $lk_pvt -cell $lk_short -pin $pin -related_pin SLEEP_B -timing_type $type]
        set r [lk_arc $lk_kitcell $pin $type]
        foreach tab [expr {$type eq "min_pulse_width" ? {rise_constraint} : {rise_constraint fall_constraint}}] {
            set t [dict get $k tables $tab]
            foreach key {index_1_ps index_2_ps} {
                if {[dict exists $r $key] != [dict exists $t $key]} { lappend bad "$type $tab $key: present [dict exists $t $key], libread [dict exists $r $key]"; continue }
                if {[dict exists $r $key] && ![approx_match [dict get $r $key] [dict get $t $key]]} { lappend bad "$type $tab $key" }
            }
            if {![approx_match [concat {*}[dict get $r $tab]] [concat {*}[dict get $t values_ps]]]} { lappend bad "$type $tab values" }
            if {[llength [concat {*}[dict get $t values_ps]]] != [expr {$type eq "min_pulse_width" ? 3 : 9}]} { lappend bad "$type $tab count" }
        }
        if {[dict get $k attrs violation_delay_degrade_pct] != [dict get $r violation_delay_degrade_pct]} { lappend bad "$type degrade" }
    }
    set bad
} -result {}

test latchkit-kit-2 {kit::constraint: a missing arc, a missing table group and values that do not fill the index each fail naming the cell, pin, arc and table} -body {
    set a [lk_synkit noarc [lk_extract {min_pulse_width removal_falling}]]
    set b [lk_synkit notab [lk_extract {fall_constraint ("vio_3_3_1") unknown_table ("vio_3_3_1") rise_constraint ("vio_3_3_1") unknown_table ("vio_3_3_1")}]]
    set c [lk_synkit nan [lk_extract {"0.3035137000, 0.4359518000, 0.6096986000" "0.3035137000, nan, 0.6096986000"}]]
    list [catch {usfx::kit::constraint -kit $a -pvt $lk_pvt -cell $lk_short -pin SLEEP_B -related_pin SLEEP_B -timing_type min_pulse_width} m1 o1] $m1 [dict get $o1 -errorcode] \
        [catch {usfx::kit::constraint -kit $b -pvt $lk_pvt -cell $lk_short -pin D -related_pin SLEEP_B -timing_type hold_falling} m2] $m2 \
        [catch {usfx::kit::constraint -kit $c -pvt $lk_pvt -cell $lk_short -pin D -related_pin SLEEP_B -timing_type setup_falling} m3] $m3
} -cleanup lk_synkit_cleanup -result {1 {kit syn_noarc Liberty tt_025C_1v80: cell lpflow_inputisolatch_1 pin SLEEP_B SLEEP_B->SLEEP_B min_pulse_width: no such timing group} {USFX KIT} 1 {kit syn_notab Liberty tt_025C_1v80: cell lpflow_inputisolatch_1 pin D SLEEP_B->D hold_falling: no rise_constraint or fall_constraint table} 1 {kit syn_nan Liberty tt_025C_1v80: cell lpflow_inputisolatch_1 pin D SLEEP_B->D setup_falling fall_constraint: 8 values for a 3 x 3 table}}

test latchkit-kit-3 {kit_arcs: a kit table the comparison needs that is missing (hold_falling's fall_constraint, the others there) fails naming it} -body {
    # Only hold_falling's fall_constraint is renamed: its group is the first fall_constraint after hold_falling's opening.
    set text [lk_extract]
    set at [string first "-0.1994160000" $text]
    set g [string last "fall_constraint (\"vio_3_3_1\")" $text $at]
    set text "[string range $text 0 $g-1]other_constraint[string range $text $g+15 end]"
    set k [lk_synkit nohold $text]
    list [catch {usfx::latchkit::kit_arcs $k $lk_pvt $lk_short $lk_seq} m o] $m [dict get $o -errorcode]
} -cleanup lk_synkit_cleanup -result {1 {kit syn_nohold Liberty tt_025C_1v80: cell lpflow_inputisolatch_1 pin D SLEEP_B->D hold_falling fall_constraint: no such table} {USFX KIT}}

test latchkit-kit-4 {kit::located gives the dict kit::locate gave for that kit; a kit not located in the process is nokit, named} -body {
    set r [exec [info nameofexecutable] << [string map [list @LIB@ [file join $::usfx_root lib] @PDK@ $pdk] {
        lappend auto_path {@LIB@}
        package require usfx::kit
        set a [catch {usfx::kit::located sky130A} m]
        set k [usfx::kit::locate -name sky130A -pdk_root {@PDK@}]
        puts [list $a $m [expr {[usfx::kit::located sky130A] eq $k}]]
    }]]
    set r
} -result {1 {nokit: kit sky130A has not been located in this process (usfx::kit::locate)} 1}

test latchkit-kit-5 {a kit whose Liberty file is missing fails naming the kit and the PVT, never an empty comparison} -body {
    set k [dict create name syn_nolib library sky130_fd_sc_hd liberty_dir [file join [tcltest::temporaryDirectory] latchkit_nolib]]
    catch {usfx::latchkit::kit_arcs $k $lk_pvt $lk_short $lk_seq} m o
    list [dict get $o -errorcode] $m
} -result {{USFX KIT} {nokit: kit syn_nolib has no Liberty for tt_025C_1v80}}

test latchkit-kit-6 {kit_arcs: a kit table of the wrong dimensions (setup_falling's rise_constraint made 1-D, its values cut to its index_1) fails naming it} -body {
    set text [lk_extract]
    set at [string first "\"0.0007793000, 0.1210104000, 0.2202943000\"" $text]
    set g [string last "rise_constraint (\"vio_3_3_1\")" $text $at]
    set e [string first "\x7d" $text $at]
    set text "[string range $text 0 $g-1]rise_constraint (\"constraint_3_0_1\") \x7b\n index_1(\"0.01, 0.5, 1.5\");\n values(\"0.1, 0.2, 0.3\");\n[string range $text $e end]"
    set k [lk_synkit onedim $text]
    catch {usfx::latchkit::kit_arcs $k $lk_pvt $lk_short $lk_seq} m
    set m
} -cleanup lk_synkit_cleanup -result {kit syn_onedim Liberty tt_025C_1v80: cell lpflow_inputisolatch_1 pin D SLEEP_B->D setup_falling rise_constraint: a 1-D table where the comparison needs 2-D}

# ------------------------------------------------------------------ the lookup off the grid

test latchkit-interp-1 {value_at on a synthetic 3 x 3 table with distinct corners: on the grid its value; off the grid in both axes (first and last interval), on one axis only, as libread's own bilinear lookup} -body {
    set out {}
    foreach {x y} {10.0 20.0  1500.0 1200.0  500.0 400.0  200.0 100.0  1100.0 900.0  1100.0 400.0  500.0 900.0  1500.0 1000.0  30.0 1199.0} {
        lassign [usfx::latchkit::value_at $lk_tab2 $x $y t] v how
        set want [libread::bilinear [dict get $lk_tab2 index_1_ps] [dict get $lk_tab2 index_2_ps] [dict get $lk_tab2 values_ps] $x $y t]
        lappend out [list $x $y $how [expr {abs($v - $want) <= 1e-9 * max(1.0, abs($want))}]]
    }
    set out
} -result {{10.0 20.0 grid 1} {1500.0 1200.0 grid 1} {500.0 400.0 grid 1} {200.0 100.0 interpolated 1} {1100.0 900.0 interpolated 1} {1100.0 400.0 interpolated 1} {500.0 900.0 interpolated 1} {1500.0 1000.0 interpolated 1} {30.0 1199.0 interpolated 1}}

test latchkit-interp-2 {the bilinear value in the last interval of both axes is the one libread gives, and differs from each corner and from a planar blend (the test table is no plane)} -body {
    lassign [usfx::latchkit::value_at $lk_tab2 1100.0 900.0 t] v
    # Weights (1100-500)/1000 = 0.6 on index_1 and (900-400)/800 = 0.625 on index_2.
    set want [expr {0.4 * 0.375 * 11.0 + 0.4 * 0.625 * 90.0 + 0.6 * 0.375 * -31.0 + 0.6 * 0.625 * 17.0}]
    list [expr {abs($v - $want) < 1e-9}] [expr {$v ni {11.0 90.0 -31.0 17.0}}] [::usfx::fmt 4 $v]
} -result {1 1 23.5500}

test latchkit-interp-3 {value_at on a 1-D table: off the grid in the first and the last interval, linear as libread's lookup; on the grid its value} -body {
    set out {}
    foreach x {10.0 250.0 1400.0 1500.0} {
        lassign [usfx::latchkit::value_at $lk_tab1 $x "" t] v how
        lappend out $how [expr {abs($v - [libread::linear [dict get $lk_tab1 index_1_ps] [dict get $lk_tab1 values_ps] $x t]) < 1e-9}]
    }
    set out
} -result {grid 1 interpolated 1 interpolated 1 grid 1}

test latchkit-interp-4 {a point outside the kit's grid, below or above it on either axis, has no kit value: an error naming the point and the axis (no extrapolation)} -body {
    set out {}
    foreach {x y} {9.0 400.0  1501.0 400.0  500.0 19.0  500.0 1201.0} {
        catch {usfx::latchkit::value_at $lk_tab2 $x $y "the kit's setup_falling rise_constraint at $x/$y ps"} m o
        lappend out [dict get $o -errorcode] $m
    }
    set out
} -result {{USFX KIT} {the kit's setup_falling rise_constraint at 9.0/400.0 ps: 9.000 ps is outside the kit's index_1 (10.0, 500.0, 1500.0): no kit value there (no extrapolation)} {USFX KIT} {the kit's setup_falling rise_constraint at 1501.0/400.0 ps: 1501.000 ps is outside the kit's index_1 (10.0, 500.0, 1500.0): no kit value there (no extrapolation)} {USFX KIT} {the kit's setup_falling rise_constraint at 500.0/19.0 ps: 19.000 ps is outside the kit's index_2 (20.0, 400.0, 1200.0): no kit value there (no extrapolation)} {USFX KIT} {the kit's setup_falling rise_constraint at 500.0/1201.0 ps: 1201.000 ps is outside the kit's index_2 (20.0, 400.0, 1200.0): no kit value there (no extrapolation)}}

test latchkit-interp-5 {a grid point is one within the relative distance same_rel (read from the code): just inside it is the grid value, just past it an interpolated one, on each side of the point} -body {
    set r $usfx::latchkit::same_rel
    set out {}
    foreach f [list [expr {1 + 0.9 * $r}] [expr {1 - 0.9 * $r}] [expr {1 + 1.1 * $r}] [expr {1 - 1.1 * $r}]] {
        lappend out [lindex [usfx::latchkit::value_at $lk_tab2 [expr {500.0 * $f}] 400.0 t] 1]
    }
    set out
} -result {grid grid interpolated interpolated}

test latchkit-interp-6 {compare at Usfx points off the kit's grid (both axes, the last interval): the kit's value interpolated, as libread's bilinear lookup of the same table; a Usfx point outside the kit's grid among points inside fails naming that point} -body {
    set u [usfx::latchkit::usfx_arcs [lk_syncell {200.0 1100.0} {100.0 900.0} {250.0 1400.0}] $lk_seq]
    set k [dict create]
    foreach type {setup_falling hold_falling} {
        dict set k $type [dict create pin D related_pin SLEEP_B attrs {} tables [dict create rise_constraint $lk_tab2 fall_constraint $lk_tab2]]
    }
    dict set k min_pulse_width [dict create pin SLEEP_B related_pin SLEEP_B attrs {} tables [dict create rise_constraint $lk_tab1]]
    set rows [usfx::latchkit::compare $u $k]
    set bad {}
    foreach r $rows {
        set x [dict get $r related_ps]
        set y [dict get $r constrained_ps]
        set want [expr {$y eq "" ? [libread::linear [dict get $lk_tab1 index_1_ps] [dict get $lk_tab1 values_ps] $x t]
                                 : [libread::bilinear [dict get $lk_tab2 index_1_ps] [dict get $lk_tab2 index_2_ps] [dict get $lk_tab2 values_ps] $x $y t]}]
        if {abs([dict get $r kit_ps] - $want) > 1e-9 || [dict get $r kit_at] ne "interpolated"} { lappend bad $r }
        if {abs([dict get $r diff_ps] - ([dict get $r usfx_ps] - $want)) > 1e-9} { lappend bad $r }
    }
    set far [usfx::latchkit::usfx_arcs [lk_syncell {200.0 1100.0} {100.0 1300.0} {250.0}] $lk_seq]
    catch {usfx::latchkit::compare $far $k} m
    list [llength $rows] $bad $m
} -result {18 {} {the kit's setup_falling rise_constraint at 200.0/1300.0 ps: 1300.000 ps is outside the kit's index_2 (20.0, 400.0, 1200.0): no kit value there (no extrapolation)}}

# ------------------------------------------------------------------ Usfx's values, garbled

test latchkit-usfx-1 {usfx_arcs: each arc and table missing from Usfx's Liberty fails naming the cell, pin, arc and table} -body {
    set c [lk_syncell {500.0} {500.0} {500.0}]
    set out {}
    foreach {pin type key} {D setup_falling fall_constraint D hold_falling rise_constraint SLEEP_B min_pulse_width rise_constraint D setup_falling violation_delay_degrade_pct D hold_falling index_2_ps} {
        catch {usfx::latchkit::usfx_arcs [lk_set_arc $c $pin $type $key -remove] $lk_seq} m o
        lappend out [dict get $o -errorcode] $m
    }
    set gone [lk_set_arc $c SLEEP_B min_pulse_width timing_type other]
    catch {usfx::latchkit::usfx_arcs $gone $lk_seq} m
    lappend out $m
    catch {usfx::latchkit::usfx_arcs [lk_set_arc $c SLEEP_B min_pulse_width index_2_ps {500.0}] $lk_seq} m
    lappend out $m
} -result {{USFX LIBERTY} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D setup_falling fall_constraint: no such table} {USFX LIBERTY} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D hold_falling rise_constraint: no such table} {USFX LIBERTY} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B SLEEP_B->SLEEP_B min_pulse_width rise_constraint: no such table} {USFX LIBERTY} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D setup_falling: no violation_delay_degrade_pct (the push-out its search used)} {USFX LIBERTY} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D hold_falling rise_constraint: no index_2_ps} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B SLEEP_B->SLEEP_B min_pulse_width: no such arc} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B SLEEP_B->SLEEP_B min_pulse_width rise_constraint: an index_2 on a 1-D table}}

test latchkit-usfx-2 {usfx_arcs: one value of a 3 x 3 table missing, non-numeric or inf, or an empty table or index, the rest sound, fails naming that table and point} -body {
    set c [lk_syncell {10.0 500.0 1500.0} {10.0 500.0 1500.0} {10.0 500.0 1500.0}]
    set rows [dict get [lindex [dict get [libread::pin_of $c D] timing] 1] fall_constraint]
    set out {}
    foreach v {{} abc inf} {
        set cellv [lreplace [lindex $rows 1] 2 2]
        if {$v ne ""} { set cellv [lreplace [lindex $rows 1] 2 2 $v] }
        set g [lreplace $rows 1 1 $cellv]
        catch {usfx::latchkit::usfx_arcs [lk_set_arc $c D hold_falling fall_constraint $g] $lk_seq} m
        lappend out $m
    }
    catch {usfx::latchkit::usfx_arcs [lk_set_arc $c D setup_falling rise_constraint {}] $lk_seq} m
    lappend out $m
    catch {usfx::latchkit::usfx_arcs [lk_set_arc $c SLEEP_B min_pulse_width index_1_ps {}] $lk_seq} m
    lappend out $m
    set mp [lk_set_arc $c SLEEP_B min_pulse_width rise_constraint {910.0 NaN 2400.0}]
    catch {usfx::latchkit::usfx_arcs $mp $lk_seq} m
    lappend out $m
} -result {{Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D hold_falling fall_constraint: row 500.0 ps has 2 values on an index_2 of 3 points} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D hold_falling fall_constraint at 500.0/1500.0 ps: "abc" is not a finite number} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D hold_falling fall_constraint at 500.0/1500.0 ps: "inf" is not a finite number} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin D SLEEP_B->D setup_falling rise_constraint: 0 rows on an index_1 of 3 points} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B SLEEP_B->SLEEP_B min_pulse_width rise_constraint: no index_1_ps} {Usfx's Liberty: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B SLEEP_B->SLEEP_B min_pulse_width rise_constraint at 500.0 ps: "NaN" is not a finite number}}

test latchkit-usfx-3 {job: a characterisation without the latch fails naming it; a result without latch_kit, or with no rows, writes no section 13} -body {
    set R [dict create kit sky130A job [dict create receiver $lk_short corner_settings {pvt tt_025C_1v80 vdd_v 1.80}] \
        characterised {cells {{name sky130_fd_sc_hd__lpflow_bleeder_1 pins {}}}} liberty {cells {}} thresholds {}]
    catch {usfx::latchkit::job $R $lk_kit} m1 o1
    catch {usfx::report::latch_kit_text [dict create]} m2 o2
    catch {usfx::report::latch_kit_text [dict create latch_kit {rows {}}]} m3
    list [dict get $o1 -errorcode] $m1 [dict get $o2 -errorcode] $m2 $m3
} -result {{USFX LIBERTY} {latchkit: the characterisation has no cell sky130_fd_sc_hd__lpflow_inputisolatch_1} {USFX ARGS} {report: the result has no latch_kit (usfx::latchkit::job): section 13 cannot be written} {report: latch_kit has no rows: section 13 cannot be written}}

# ------------------------------------------------------------------ differences, largest, criteria

test latchkit-diff-1 {diff = Usfx - kit, in ps and in % of |kit| (a negative kit value keeps the sign of the difference); a kit value of 0 has no %, and the report says so} -body {
    set u [usfx::latchkit::usfx_arcs [lk_syncell {10.0} {20.0} {10.0}] $lk_seq]
    # Synthetic kit tables at the one point: setup rise 110 vs Usfx 100 (-10, -9.09%), setup
    # fall -250 vs 200, hold rise 0 vs 300, hold fall 400 vs 400, pulse 800 vs 910.
    set k [dict create]
    foreach {type tab v} {setup_falling rise_constraint 110.0 setup_falling fall_constraint -250.0 hold_falling rise_constraint 0.0
                          hold_falling fall_constraint 400.0} {
        dict set k $type pin D
        dict set k $type tables $tab [dict create index_1_ps {10.0 500.0} index_2_ps {20.0 400.0} values_ps [list [list $v 1.0] {2.0 3.0}]]
    }
    dict set k min_pulse_width tables rise_constraint {index_1_ps {10.0 500.0} values_ps {800.0 900.0}}
    set rows [usfx::latchkit::compare $u $k]
    set out {}
    foreach r $rows {
        set pc none
        if {[dict exists $r diff_pct]} { set pc [::usfx::fmt 3 [dict get $r diff_pct]] }
        lappend out [list [dict get $r usfx_ps] [dict get $r kit_ps] [::usfx::fmt 3 [dict get $r diff_ps]] $pc]
    }
    set text [usfx::report::latch_kit_text [dict create latch_kit [dict create cell $lk_full written 1 kit_liberty k.lib rows $rows \
        criteria [usfx::latchkit::criteria $u {} 1.8 {slew_lower_pct_rise 20.0 slew_upper_pct_rise 80.0 slew_lower_pct_fall 20.0 slew_upper_pct_fall 80.0 slew_derate 1.0}]]]]
    list $out [llength [regexp -all -inline -line {hold_falling\s+rise_constraint\s+10\.0\s+20\.0\s+300\.0\s+0\.0\s+grid\s+\+300\.0\s+- \(kit 0\)$} $text]]
} -result {{{100.0 110.0 -10.000 -9.091} {200.0 -250.0 450.000 180.000} {300.0 0.0 300.000 none} {400.0 400.0 0.000 0.000} {910.0 800.0 110.000 13.750}} 1}

test latchkit-largest-1 {largest: per arc the difference largest by size, in both orders of the rows (a negative one beats a smaller positive one; min and max cannot change places), and the report's line is the same in both orders} -body {
    set rows {}
    foreach {type tab x d} {setup_falling rise_constraint 10.0 20.0  setup_falling fall_constraint 500.0 -30.0  setup_falling fall_constraint 1500.0 5.0
                            hold_falling rise_constraint 10.0 -4.0  hold_falling fall_constraint 500.0 12.0  min_pulse_width rise_constraint 10.0 -1.0
                            min_pulse_width rise_constraint 500.0 0.5} {
        lappend rows [dict create type $type table $tab related_ps $x constrained_ps [expr {$type eq "min_pulse_width" ? "" : 500.0}] \
            usfx_ps [expr {100.0 + $d}] kit_ps 100.0 kit_at grid diff_ps $d diff_pct $d]
    }
    set out {}
    foreach rs [list $rows [lreverse $rows]] {
        set l [usfx::latchkit::largest $rs]
        lappend out [dict keys $l] [lmap t {setup_falling hold_falling min_pulse_width} {dict get $l $t diff_ps}]
    }
    set crit [dict create usfx {degrade_pct 10.0 setup_factor 1.1 hold_band_v 0.18 mpw_long_ps 2000.0 triangles {10.0 16.7}} kit {}]
    set lines {}
    foreach rs [list $rows [lreverse $rows]] {
        set t [usfx::report::latch_kit_text [dict create latch_kit [dict create cell c written 1 kit_liberty k.lib rows $rs criteria $crit]]]
        lappend lines [regsub -all {\s+} [string range $t [string first "Largest difference" $t] end] " "]
    }
    lappend out [expr {[lindex $lines 0] eq [lindex $lines 1]}] [regexp {setup_falling fall_constraint at 500.0/500.0 ps: -30.0 ps \(-30.0%\); hold_falling fall_constraint at 500.0/500.0 ps: \+12.0 ps \(\+12.0%\); min_pulse_width rise_constraint at 10.0 ps: -1.0 ps \(-1.0%\)} [lindex $lines 0]]
} -result {{setup_falling hold_falling min_pulse_width} {-30.0 12.0 -1.0} {setup_falling hold_falling min_pulse_width} {-30.0 12.0 -1.0} 1 1}

test latchkit-criteria-1 {Usfx's criteria are seqchar's own rules at the push-out its arcs carry (setup factor limit_ps, hold band hold_limit_v, the long pulse, the triangle at each pulse point); arcs with different push-outs fail; the kit's are what its arcs carry} -body {
    set c [lk_syncell {500.0} {500.0} {10.0 500.0}]
    set th {slew_lower_pct_rise 20.0 slew_upper_pct_rise 80.0 slew_lower_pct_fall 20.0 slew_upper_pct_fall 80.0 slew_derate 1.0}
    set k [usfx::latchkit::kit_arcs $lk_kit $lk_pvt $lk_short $lk_seq]
    set a [usfx::latchkit::criteria [usfx::latchkit::usfx_arcs $c $lk_seq] $k 1.8 $th]
    set c20 $c
    foreach {pin type} {D setup_falling D hold_falling SLEEP_B min_pulse_width} { set c20 [lk_set_arc $c20 $pin $type violation_delay_degrade_pct 20.0] }
    set b [usfx::latchkit::criteria [usfx::latchkit::usfx_arcs $c20 $lk_seq] $k 1.8 $th]
    set full [dict create rise [usfx::measure::full_ramp_per_ps $th rise] fall [usfx::measure::full_ramp_per_ps $th fall]]
    catch {usfx::latchkit::criteria [usfx::latchkit::usfx_arcs [lk_set_arc $c D hold_falling violation_delay_degrade_pct 12.0] $lk_seq] $k 1.8 $th} m
    list [expr {[dict get $a usfx setup_factor] == [usfx::seqchar::limit_ps 1.0 10.0]}] [::usfx::fmt 3 [dict get $a usfx setup_factor]] \
        [expr {[dict get $a usfx hold_band_v] == [usfx::seqchar::hold_limit_v 10.0 1.8]}] [::usfx::fmt 3 [dict get $a usfx hold_band_v]] \
        [::usfx::fmt 3 [dict get $b usfx setup_factor]] [::usfx::fmt 3 [dict get $b usfx hold_band_v]] \
        [expr {[dict get $a usfx mpw_long_ps] == $usfx::seqchar::mpw_long_ps}] \
        [expr {[dict get $a usfx triangles] eq [list 10.0 [usfx::seqchar::triangle_ps 10.0 $full] 500.0 [usfx::seqchar::triangle_ps 500.0 $full]]}] \
        [dict map {t v} [dict get $a kit] {list [::usfx::fmt 0 [dict get $v degrade_pct]] [dict get $v related_output_pin]}] $m
} -result {1 1.100 1 0.180 1.200 0.360 1 1 {setup_falling {10 {}} hold_falling {10 {}} min_pulse_width {10 Q}} {latchkit: Usfx's arcs carry different push-outs (10.0, 12.0%)}}

test latchkit-criteria-2 {the section states both criteria from the numbers (push-out, band in V, long pulse, triangle) and the kit's from what its arcs carry, a kit arc without a push-out said so, and that the kit publishes none for hold} -body {
    set crit [dict create usfx {degrade_pct 20.0 setup_factor 1.2 hold_band_v 0.36 mpw_long_ps 1500.0 triangles {500.0 833.3333}} \
        kit {setup_falling {degrade_pct 10.0 related_output_pin {}} hold_falling {degrade_pct {} related_output_pin {}} min_pulse_width {degrade_pct 10.0 related_output_pin Q}}]
    set rows [list [dict create type setup_falling table rise_constraint related_ps 500.0 constrained_ps 500.0 usfx_ps 1.0 kit_ps 2.0 kit_at grid diff_ps -1.0 diff_pct -50.0]]
    set t [usfx::report::latch_kit_text [dict create latch_kit [dict create cell c written 0 kit_liberty k.lib rows $rows criteria $crit]]]
    set t [regsub -all {\s+} $t " "]
    lmap re {{at most 1.20 times the delay with the latch left open} {within 20% of VDD \(0.360 V\) of the value it holds} {the triangle \+ 1500 ps} {833.3 ps at 500 ps}
             {setup_falling violation_delay_degrade_pct 10; hold_falling no violation_delay_degrade_pct; min_pulse_width violation_delay_degrade_pct 10 \(related_output_pin Q\)}
             {for hold the kit publishes none} {LEFT OUT of the written Liberty by its gate} {^13\. The latch's constraints beside the kit's \(compared, not gated\)}} {regexp $re $t}
} -result {1 1 1 1 1 1 1 1}

test latchkit-report-pkg-1 {report.tcl loads, on its own, every module its section texts call (section 0 calls usfx::glitch::aggressor_slews, section 13 usfx::latchkit::largest)} -body {
    exec [info nameofexecutable] << [string map [list @LIB@ [file join $::usfx_root lib]] {
        lappend auto_path {@LIB@}
        package require usfx::report
        puts [list [llength [info commands ::usfx::glitch::aggressor_slews]] [llength [info commands ::usfx::latchkit::largest]]]
    }]
} -result {1 1}

# ------------------------------------------------------------------ the CI job's report

# lk_section --
#   Purpose: section 13 of a report text: its lines from its title to the next numbered
#            section or the end; an error when the report has none.
proc lk_section {text} {
    set lines [split $text \n]
    set at [lsearch -regexp $lines {^13\. The latch's constraints beside the kit's}]
    if {$at < 0} { error "the report has no section 13 (the latch's constraints beside the kit's)" }
    set out {}
    foreach l [lrange $lines $at+1 end] {
        if {[regexp {^[0-9]+\. } $l]} break
        lappend out $l
    }
    return $out
}

# lk_rows --
#   Purpose: the rows of section 13's table: dict {type table related constrained} ->
#            {usfx kit kit_at diff pct}, as written.
proc lk_rows {lines} {
    set at [lsearch -regexp $lines {^\s+arc\s+table\s+related_ps}]
    if {$at < 0} { error "section 13 has no table" }
    set out [dict create]
    foreach l [lrange $lines $at+1 end] {
        if {![regexp {^\s+(setup_falling|hold_falling|min_pulse_width)\s} $l]} break
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] != 9} { error "section 13: a row of [llength $f] fields: $l" }
        dict set out [lrange $f 0 3] [lrange $f 4 8]
    }
    return $out
}

set J [::job]

test latchkit-ci-1 {the CI job's report has section 13, after section 12, with the criteria and the largest difference per arc} -body {
    set text [lk_read [dict get $J files report]]
    set lines [lk_section $text]
    set body [regsub -all {\s+} [join $lines " "] " "]
    list [expr {[string first "\n12. " $text] < [string first "\n13. The latch's constraints beside the kit's (compared, not gated)" $text]}] \
        [regexp {Usfx's criteria \(lib/usfx/seqchar.tcl} $body] [regexp {for hold the kit publishes none} $body] \
        [regexp {Largest difference per arc \(by size\): setup_falling .*; hold_falling .*; min_pulse_width } $body] \
        [dict exists $J latch_kit]
} -result {1 1 1 1 1}

test latchkit-ci-2 {the CI job's section 13: a row for every index point of each of Usfx's constraint tables, its Usfx value the written Liberty's and its kit value the kit's Liberty's at the same point (both read by the tests' own reader), the difference in ps and % from those} -body {
    set lib [libread::read [expr {[dict exists $J files liberty] ? [dict get $J files liberty] : [dict get $J candidates liberty]}]]
    set cell [libread::cell_of $lib $lk_full]
    set rows [lk_rows [lk_section [lk_read [dict get $J files report]]]]
    set bad {}
    set want {}
    foreach {pin type tabs} {D setup_falling {rise_constraint fall_constraint} D hold_falling {rise_constraint fall_constraint} SLEEP_B min_pulse_width rise_constraint} {
        set ua [lk_arc $cell $pin $type]
        set ka [lk_arc $lk_kitcell $pin $type]
        foreach tab $tabs {
            foreach x [dict get $ua index_1_ps] {
                foreach y [expr {[dict exists $ua index_2_ps] ? [dict get $ua index_2_ps] : {-}}] {
                    set key [list $type $tab [::usfx::fmt 1 $x] [expr {$y eq "-" ? "-" : [::usfx::fmt 1 $y]}]]
                    lappend want $key
                    if {![dict exists $rows $key]} { lappend bad "no row $key"; continue }
                    lassign [dict get $rows $key] us ks at d p
                    set uv [expr {$y eq "-" ? [libread::lookup $ua $tab $x] : [libread::lookup $ua $tab $x $y]}]
                    set kv [expr {$y eq "-" ? [libread::lookup $ka $tab $x] : [libread::lookup $ka $tab $x $y]}]
                    # The report writes one decimal: each number within half of it.
                    foreach {name got exp} [list usfx $us $uv kit $ks $kv diff $d [expr {$uv - $kv}] pct $p [expr {100.0 * ($uv - $kv) / abs($kv)}]] {
                        if {![string is double -strict $got] || abs($got - $exp) > 0.05 + 1e-9} { lappend bad "$key $name $got != [::usfx::fmt 3 $exp]" }
                    }
                    set grid [expr {[lsearch -real [dict get $ka index_1_ps] $x] >= 0 && ($y eq "-" || [lsearch -real [dict get $ka index_2_ps] $y] >= 0)}]
                    if {$at ne [expr {$grid ? "grid" : "interpolated"}]} { lappend bad "$key kit_at $at" }
                }
            }
        }
    }
    list [llength $want] [expr {[llength $want] == [dict size $rows]}] $bad
} -match glob -result {* 1 {}}

test latchkit-ci-3 {the CI job compares at least one point of each of the five tables} -body {
    set rows [lk_rows [lk_section [lk_read [dict get $J files report]]]]
    lsort -unique [lmap k [dict keys $rows] {lrange $k 0 1}]
} -result {{hold_falling fall_constraint} {hold_falling rise_constraint} {min_pulse_width rise_constraint} {setup_falling fall_constraint} {setup_falling rise_constraint}}

cleanupTests
