# stage.tcl -- one stage of the CI sample's job run on a copy of Usfx's code, for the planted
# faults (tests/repo-faults.test starts it, one tclsh per run). The copy's lib/ is the only Usfx
# on auto_path, so every proc the stage calls is the copy's, with the fault's patch applied
# or none.
#
# Usage: tclsh stage.tcl COPY STAGE IN OUT
#   COPY   the copy's root folder (lib/ decks/ bin/ designs/)
#   STAGE  study | models | liberty | charlib
#   IN     a file holding a dict: result (the CI sample's run/result.tcldict), dir (this
#          run's folder), workers, and the stage's own keys (below)
#   OUT    the file the stage's result (a dict) is written to
#
# Stages (each from the result's earlier stages, as the job ran them):
#   study    the wire stage again (usfx::wire::perunit), the net decks (usfx::flow::
#            contexts), then the given coupled points and the victim alone at factor 0
#            beside each simulated and measured (usfx::study::simulate, classify).
#            Keys: rows (dicts driver length_um victim_slew_ps aggressor_slew_ps
#            offset_ps edge direction), netlists (dict cell -> extracted netlist that
#            replaces the result's). Out: perunit, rows (each row with delay_coupled_ps,
#            noise and delay_sf0_ps).
#   models   the models stage (usfx::flow::models) on the result, in dir. Out: rc,
#            errorcode and message (rc 1 when the stage stops with an error), and when
#            it passes sta (its arrivals on the candidates).
#   liberty  the result's characterisation written as a Liberty (usfx::liberty::
#            write_file) and read by OpenSTA (usfx::sta::read_check). Out: liberty.
#   charlib  the given cells characterised again (usfx::flow::liberty_dict; netlists
#            replaced as given), put in place of theirs in the result's characterisation
#            and written and read as in liberty. Keys: cells, netlists. Out: liberty,
#            characterised (the new cells' dicts).
# An error of the stage's own (anything but the models stage's verdict) prints
# "stage: MESSAGE" and exits 1.

lassign $argv copy stage in out
set auto_path [linsert $auto_path 0 [file join [file normalize $copy] lib]]
package require usfx::flow

proc read_dict {path} {
    set fh [open $path]
    set d [read $fh]
    close $fh
    return $d
}

proc cells_with {R netlists} {
    set cells [dict get $R cells]
    dict for {c path} $netlists {
        if {![dict exists $cells $c]} { error "no cell $c in the result" }
        dict set cells $c netlist $path
    }
    return $cells
}

proc kit_of {R dir} {
    set job [dict get $R job]
    set kit [usfx::kit::locate -name [dict get $job kit] -pdk_root $::env(PDK_ROOT)]
    return [usfx::kit::models_section $kit [dict get $job corner_settings models] [file join $dir models]]
}

proc stage_study {R I} {
    set job [dict get $R job]
    set dir [dict get $I dir]
    set kit [kit_of $R $dir]
    set cells [cells_with $R [dict get $I netlists]]
    set drivers [lsort -unique [lmap r [dict get $I rows] {dict get $r driver}]]
    dict set job drivers [lmap d [dict get $job drivers] {expr {$d in $drivers ? $d : [continue]}}]
    set base [dict get $job base_topology]
    set ts [dict get $job topology_settings $base]
    set pu [usfx::wire::topology [usfx::wire::perunit -kit $kit -layer [dict get $job layer] -under [dict get $job under]] \
        $base [dict get $ts aggressors] [dict get $ts end]]
    set ctxs [usfx::flow::contexts $kit $job [dict get $R thresholds] $pu $cells [dict get $R characterised] [dict get $job drivers]]
    set a0 [usfx::study::quiet_aslew $job]
    set pts {}
    foreach r [dict get $I rows] {
        dict with r {}
        lappend pts [usfx::study::pt $driver coupled $length_um $victim_slew_ps $aggressor_slew_ps $offset_ps $edge $direction 1] \
            [usfx::study::pt $driver folded $length_um $victim_slew_ps $a0 0 $edge quiet 0]
    }
    set M [usfx::study::simulate $ctxs [lsort -unique $pts] [file join $dir run] [dict get $I workers] study]
    set rows {}
    foreach r [dict get $I rows] {
        dict with r {}
        set cp [usfx::study::pt $driver coupled $length_um $victim_slew_ps $aggressor_slew_ps $offset_ps $edge $direction 1]
        set c [usfx::study::classify $job $cp [dict get $M $cp]]
        dict set r delay_coupled_ps [dict get $c delay_coupled_ps]
        dict set r noise [dict get $c noise]
        dict set r delay_sf0_ps [dict get $M [usfx::study::pt $driver folded $length_um $victim_slew_ps $a0 0 $edge quiet 0] delay_first_ps]
        lappend rows $r
    }
    return [dict create perunit $pu rows $rows]
}

proc stage_models {R I} {
    set dir [dict get $I dir]
    dict set R out $dir
    file mkdir [file join $dir run]
    if {[catch {usfx::flow::models $R} M opts]} {
        return [dict create rc 1 errorcode [dict get $opts -errorcode] message $M]
    }
    return [dict create rc 0 errorcode {} message {} sta [dict get $M sta]]
}

proc write_lib {R libd dir} {
    set path [usfx::liberty::write_file [file join $dir [dict get $libd name].lib] $libd]
    usfx::sta::read_check -dir [file join $dir sta_lib] -liberty [list $path]
    return $path
}

proc stage_liberty {R I} {
    set dir [dict get $I dir]
    file mkdir $dir
    return [dict create liberty [write_lib $R [dict get $R characterised] $dir]]
}

proc stage_charlib {R I} {
    set job [dict get $R job]
    set dir [dict get $I dir]
    file mkdir $dir
    set kit [kit_of $R $dir]
    set cells [cells_with $R [dict get $I netlists]]
    set new [usfx::flow::liberty_dict $kit $job [dict get $R thresholds] $cells [file join $dir charlib] \
        [dict get $I workers] [dict get $I cells]]
    set libd [dict get $R characterised]
    set byname [dict create]
    foreach c [dict get $new cells] { dict set byname [dict get $c name] $c }
    dict set libd cells [lmap c [dict get $libd cells] {
        expr {[dict exists $byname [dict get $c name]] ? [dict get $byname [dict get $c name]] : $c}
    }]
    return [dict create liberty [write_lib $R $libd $dir] characterised [dict get $new cells]]
}

if {[catch {
    set I [read_dict $in]
    set R [read_dict [dict get $I result]]
    set res [stage_$stage $R $I]
    set fh [open $out w]
    puts $fh $res
    close $fh
} msg]} {
    puts stderr "stage: $msg"
    exit 1
}
exit 0
