# wire.tcl -- per-unit R and C of a routed wire pair, and coupled pi-segment netlists.
#
# The net under study: a victim wire at minimum width with one aggressor wire parallel
# at minimum spacing on one side, both driven from the same side.
#
# Where each number comes from:
#   - sheet resistance, area and downward fringe capacitance: the kit's documentation,
#     "Parasitic Layout Extraction" (SkyWater SKY130 PDK, docs/rules/rcx), sections
#     "Resistance Values", "Basic Capacitance - Parallel" and "Basic Capacitance - Fringe
#     Downward", read from ../shared/references every time Usfx runs (usfx::refs), never
#     retyped here.
#   - same-layer sidewall coupling: the kit's Magic tech file, read at run time
#     (defaultsidewall line of the default extraction style).
#   - minimum width and spacing: the kit's tech LEF, read at run time.
#
# Units inside: ohm, fF, um. The reference tables are in mohm/sq, aF/um^2 and aF/um;
# they are converted once, in usfx::af2ff and usfx::mohm2ohm (util.tcl).

package require usfx::util
package require usfx::refs

namespace eval ::usfx::wire {
    # The fold's floor: the lowest switch factor a folded wire is run at is this share of
    # the factor at which its node capacitance Cg + SF*Cc reaches 0 (-Cg/Cc), so every
    # node keeps 5% of its Cg (usfx::wire::floor_factor; the study's fold grid starts
    # there and no fold at or below it is run).
    variable floor_share 0.95
    # The document the reference values are read from (by its title), and its sections
    # (by theirs), each with its unit.
    variable rcx_title "Parasitic Layout Extraction"
    variable rcx_sections {
        sheet  {"Resistance Values" mohm/sq}
        area   {"Basic Capacitance - Parallel" aF/um^2}
        fringe {"Basic Capacitance - Fringe Downward" {aF/um per edge}}
    }
    # The column of the resistance table that holds the sheet resistance.
    variable sheet_column "Resistivity (mohms/sq)"

    # Layers from the bottom up, with the row/column names the RCX tables use.
    variable stack {poly li1 met1 met2 met3 met4 met5}
    variable table_name {
        poly Poly
        li1  {Local interconnect}
        met1 Metal1
        met2 Metal2
        met3 Metal3
        met4 Metal4
        met5 Metal5
    }
    # Wire layers Usfx can model, with their Magic tile types and plane (extract section).
    variable magic_layer {
        li1  {allli locali}
        met1 {allm1 metal1}
        met2 {allm2 metal2}
        met3 {allm3 metal3}
        met4 {allm4 metal4}
        met5 {allm5 metal5}
    }
}

# usfx::wire::layers --
#   Purpose: wire layers Usfx can model, and the layers the tables list beneath one.
#   Arguments: optional layer: when given, the under-layers of that layer, lowest first.
#   Result: list of layer names (li1 met1 ... met5, or poly li1 ... for under-layers).
proc ::usfx::wire::layers {{layer ""}} {
    variable magic_layer
    variable stack
    if {$layer eq ""} { return [dict keys $magic_layer] }
    set at [lsearch -exact $stack $layer]
    if {$at <= 0} { return {} }
    return [lrange $stack 0 [expr {$at - 1}]]
}

# usfx::wire::reference --
#   Purpose: the documented reference values for one wire layer over one lower layer,
#            read from the kit's "Parasitic Layout Extraction" in ../shared/references
#            (usfx::refs), with the document, section, row, column and unit of each.
#   Arguments: layer (li1, met1..met5), under (a layer beneath it: poly, li1, met1, ...).
#   Result: dict sheet_mohm_sq area_af_um2 fringe_af_um (numbers in those units, as the
#           document writes them) and sheet_source area_source fringe_source (one line of
#           text each).
#   Errors: {USFX WIRE} naming an unknown layer or under-layer; {USFX REF} naming the
#           document, section, row or column that is missing or not a number.
proc ::usfx::wire::reference {layer under} {
    variable magic_layer
    variable table_name
    variable rcx_title
    variable rcx_sections
    variable sheet_column
    set cmd wire::perunit
    if {![dict exists $magic_layer $layer]} {
        ::usfx::fail WIRE "$cmd: unknown -layer \"$layer\" (known: [join [layers] {, }])"
    }
    set below [layers $layer]
    if {$under ni $below} {
        ::usfx::fail WIRE "$cmd: unknown -under \"$under\" for $layer (the RCX tables list\
            beneath $layer: [join $below {, }])"
    }
    set up [dict get $table_name $layer]
    set lo [dict get $table_name $under]
    # sheet: row = the wire's layer; area: row = the lower layer, column = the wire's
    # (upper) layer; fringe (downward): row = the wire's layer, column = the lower layer.
    set out {}
    foreach {what row col} [list sheet $up $sheet_column area $lo $up fringe $up $lo] {
        lassign [dict get $rcx_sections $what] section unit
        set tbl [::usfx::refs::table $rcx_title $section]
        set key [dict get {sheet sheet_mohm_sq area area_af_um2 fringe fringe_af_um} $what]
        dict set out $key [::usfx::refs::value $tbl $row $col $unit]
        dict set out ${what}_source [::usfx::refs::source $tbl $row $col $unit]
    }
    return $out
}

# usfx::wire::parse_magic_sidewall --
#   Purpose: read the same-layer sidewall coupling rule of the default extraction style
#            from the text of a Magic tech file. Pure.
#            Magic's default extraction style is the first "style" of the extract section;
#            when that line lists variants, the default is its first variant, named
#            style+variant (e.g. "ngspice()"). Lines under "variants LIST" apply to the
#            variants in LIST ("*": all). Magic computes the coupling of two facing edges
#            of run length L and separation S as CAP*L/(S+OFFSET) (extract/ExtCouple.c,
#            extSideCommon), with lengths in microns under "units microns".
#   Arguments: text (tech file text), types (e.g. allm2), plane (e.g. metal2),
#              source (file name for messages).
#   Result: dict style (default style name) cap_af (CAP: aF, so that CAP/(S+OFFSET)
#           is aF per um of run with S in um) offset_um (OFFSET, 0 when absent) line
#           (line number of the rule in the text).
#   Errors: {USFX WIRE} naming the source when there is no extract section or style, the
#           style's units are not microns, or the style has no rule, or several rules, for
#           types/plane.
proc ::usfx::wire::parse_magic_sidewall {text types plane source} {
    set lines [split $text \n]
    set n [llength $lines]
    set section ""
    set style ""
    set variant ""
    set active 1
    set units ""
    set found {}
    for {set i 0} {$i < $n} {incr i} {
        set lineno [expr {$i + 1}]
        set line [lindex $lines $i]
        # Join continuation lines.
        while {[string index $line end] eq "\\" && $i + 1 < $n} {
            incr i
            set line "[string range $line 0 end-1] [lindex $lines $i]"
        }
        set hash [string first # $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set key [lindex $words 0]
        if {$section eq ""} {
            if {$key eq "extract" && [llength $words] == 1} { set section extract }
            continue
        }
        if {$key eq "end" && [llength $words] == 1} break
        if {$key eq "style"} {
            # A second style ends the default one.
            if {$style ne ""} break
            set name [lindex $words 1]
            if {[llength $words] >= 4 && [string match variant* [lindex $words 2]]} {
                set variant [lindex [split [lindex $words 3] ,] 0]
            }
            set style $name$variant
            continue
        }
        if {$style eq ""} continue
        switch -- $key {
            variants {
                set list [lindex $words 1]
                set active [expr {$list eq "*" || $variant in [split $list ,]}]
            }
            units {
                if {$active} { set units [lindex $words 1] }
            }
            defaultsidewall {
                if {!$active} continue
                if {[lindex $words 1] ne $types || [lindex $words 2] ne $plane} continue
                lassign [lrange $words 3 4] cap offset
                if {$offset eq ""} { set offset 0 }
                if {![string is double -strict $cap] || ![string is double -strict $offset]} {
                    ::usfx::fail WIRE "$source: line $lineno: defaultsidewall $types $plane\
                        has a bad value"
                }
                lappend found [dict create style $style cap_af [expr {double($cap)}] \
                    offset_um [expr {double($offset)}] line $lineno]
            }
        }
    }
    if {$section eq ""} { ::usfx::fail WIRE "$source: no extract section" }
    if {$style eq ""} { ::usfx::fail WIRE "$source: extract section has no style" }
    if {$units ne "microns"} {
        ::usfx::fail WIRE "$source: extract style $style does not use \"units microns\""
    }
    if {[llength $found] == 0} {
        ::usfx::fail WIRE "$source: extract style $style has no defaultsidewall $types $plane"
    }
    if {[llength $found] > 1} {
        ::usfx::fail WIRE "$source: extract style $style has [llength $found] defaultsidewall\
            $types $plane lines"
    }
    return [lindex $found 0]
}

# usfx::wire::parse_lef_rules --
#   Purpose: minimum width and minimum spacing of a routing layer from tech LEF text. Pure.
#            Width: the layer's "WIDTH w ;". Spacing: the smallest of its "SPACING s ..."
#            statements and of the spacing values of its SPACINGTABLE (the width-0,
#            parallel-run-0 entry in a normal table). Comments (#...) are ignored.
#   Arguments: text (LEF text), layer (LEF layer name, e.g. met2), source (file name).
#   Result: dict width_um space_um.
#   Errors: {USFX WIRE} naming layer and source when the layer, its width or its spacing
#           is missing.
proc ::usfx::wire::parse_lef_rules {text layer source} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $layer]} {
        ::usfx::fail WIRE "$source: bad LEF layer name \"$layer\""
    }
    set clean [regsub -all {(?n)#.*$} $text ""]
    if {![regexp "(?w)^\\s*LAYER\\s+$layer\\s*\$(.*?)^\\s*END\\s+$layer\\s*\$" $clean -> body]} {
        ::usfx::fail WIRE "$source: no LAYER $layer"
    }
    set width ""
    set spacings {}
    foreach stmt [split $body ";"] {
        set w [regexp -all -inline {\S+} $stmt]
        switch -- [lindex $w 0] {
            WIDTH {
                if {[llength $w] == 2} { set width [lindex $w 1] }
            }
            SPACING {
                lappend spacings [lindex $w 1]
            }
            SPACINGTABLE {
                # SPACINGTABLE PARALLELRUNLENGTH l1 .. lk WIDTH w s1 .. sk WIDTH ...
                set k [expr {[lsearch -exact $w WIDTH] - 2}]
                if {[lindex $w 1] ne "PARALLELRUNLENGTH" || $k < 1} {
                    ::usfx::fail WIRE "$source: LAYER $layer: SPACINGTABLE not understood"
                }
                for {set j [expr {$k + 2}]} {$j < [llength $w]} {incr j [expr {$k + 2}]} {
                    if {[lindex $w $j] ne "WIDTH"} {
                        ::usfx::fail WIRE "$source: LAYER $layer: SPACINGTABLE not understood"
                    }
                    lappend spacings {*}[lrange $w [expr {$j + 2}] [expr {$j + 1 + $k}]]
                }
            }
        }
    }
    if {![string is double -strict $width] || $width <= 0} {
        ::usfx::fail WIRE "$source: LAYER $layer has no WIDTH"
    }
    set space ""
    foreach s $spacings {
        if {![string is double -strict $s] || $s <= 0} {
            ::usfx::fail WIRE "$source: LAYER $layer: bad spacing \"$s\""
        }
        if {$space eq "" || $s < $space} { set space $s }
    }
    if {$space eq ""} { ::usfx::fail WIRE "$source: LAYER $layer has no SPACING" }
    return [dict create width_um [expr {double($width)}] space_um [expr {double($space)}]]
}

# usfx::wire::combine --
#   Purpose: per-unit values from the reference values (read by usfx::wire::reference),
#            the LEF rules and the sidewall rule.
#            R  = Rsheet / W
#            Cg = Carea*W + Cfringe*1   (outer edge only: the inner edge faces the
#                 neighbour at minimum spacing and its downward fringe is taken as
#                 shielded by it)
#            Cc = CAP / (S + OFFSET)    (Magic's sidewall rule, per um of run)
#   Arguments: layer, under, lef (dict from parse_lef_rules), sidewall (dict from
#              parse_magic_sidewall).
#   Result: dict layer under width_um space_um r_ohm_per_um cg_ff_per_um cc_ff_per_um
#           sheet_mohm_sq area_af_um2 fringe_af_um sidewall_af_um sidewall_offset_um style
#           sidewall_line. sidewall_af_um is Magic's CAP (aF; coupling per um of run is
#           CAP/(S+OFFSET) aF/um), sidewall_offset_um its OFFSET; style the extraction
#           style it came from, sidewall_line its line in the tech file.
proc ::usfx::wire::combine {layer under lef sidewall} {
    set ref [reference $layer $under]
    set w [dict get $lef width_um]
    set s [dict get $lef space_um]
    set sheet [dict get $ref sheet_mohm_sq]
    set area [dict get $ref area_af_um2]
    set fringe [dict get $ref fringe_af_um]
    set cap [dict get $sidewall cap_af]
    set off [dict get $sidewall offset_um]
    if {$s + $off <= 0} {
        ::usfx::fail WIRE "wire::perunit: $layer spacing $s um plus sidewall offset $off um is not positive"
    }
    set cg_af [expr {$area * $w + $fringe * 1.0}]
    set cc_af [expr {$cap / ($s + $off)}]
    return [dict create \
        layer              $layer \
        under              $under \
        width_um           $w \
        space_um           $s \
        r_ohm_per_um       [expr {[::usfx::mohm2ohm $sheet] / $w}] \
        cg_ff_per_um       [::usfx::af2ff $cg_af] \
        cc_ff_per_um       [::usfx::af2ff $cc_af] \
        sheet_mohm_sq      [expr {double($sheet)}] \
        area_af_um2        [expr {double($area)}] \
        fringe_af_um       [expr {double($fringe)}] \
        sidewall_af_um     $cap \
        sidewall_offset_um $off \
        style              [dict get $sidewall style] \
        sidewall_line      [dict get $sidewall line]]
}

# usfx::wire::perunit --
#   Purpose: per-unit R, ground C and coupling C of a minimum-width wire with one
#            neighbour at minimum spacing (thin layer: reads the kit's Magic tech file and
#            tech LEF, then calls the pure parsers and combine).
#   Arguments: -kit KITDICT (from usfx::kit::locate; uses magic_tech and tech_lef),
#              -layer L (default met2), -under U (default poly; a layer the RCX tables
#              list beneath L).
#   Result: dict as combine, plus magic_tech_file and tech_lef_file (paths relative to
#           PDK_ROOT). Units: um, ohm/um, fF/um; inputs in their table units.
proc ::usfx::wire::perunit {args} {
    set o [::usfx::keys wire::perunit $args {kit required layer {default met2} under {default poly}}]
    set kit [dict get $o kit]
    set layer [dict get $o layer]
    set under [dict get $o under]
    variable magic_layer
    # Check the names before reading any file.
    reference $layer $under
    foreach key {magic_tech tech_lef} {
        if {![dict exists $kit $key]} {
            ::usfx::fail WIRE "wire::perunit: kit dict has no $key"
        }
    }
    set tech [dict get $kit magic_tech]
    set lef [dict get $kit tech_lef]
    set techname [kit_relative $kit $tech]
    set lefname [kit_relative $kit $lef]
    lassign [dict get $magic_layer $layer] types plane
    set sidewall [parse_magic_sidewall [read_text $tech] $types $plane $techname]
    set rules [parse_lef_rules [read_text $lef] $layer $lefname]
    set pu [combine $layer $under $rules $sidewall]
    dict set pu magic_tech_file $techname
    dict set pu tech_lef_file $lefname
    return $pu
}

# usfx::wire::topology --
#   Purpose: the per-unit values of a victim wire in one topology of the study. Pure.
#            The victim has one neighbour (on one side) or two (one on each side), each an
#            aggressor wire at minimum width and spacing coupling its own Cc per um (the
#            one-neighbour Cc of combine). A wire's ground capacitance counts only the
#            edges that face no neighbour (combine's reason: the downward fringe of an
#            edge at minimum spacing ends on the neighbour and is carried by Cc):
#              victim     Cg  = Carea*W + Cfringe*(2 - n)
#              aggressor  Cga = Carea*W + Cfringe*1   (its other edge faces nothing)
#            cc_ff_per_um is the victim's coupling to all its neighbours together, n*Cc, so
#            that a fold Cg + SF*cc puts the factor on each neighbour's Cc, and so does every
#            load, limit and SPEF written from it; cc_one_ff_per_um is one neighbour's.
#   Arguments: pu (wire::perunit's dict, one neighbour), name (the topology's name),
#              aggressors (1 or 2), end (near: the aggressors driven from the victim's
#              side; far: from the receiver's side).
#   Result: pu with cg_ff_per_um and cc_ff_per_um replaced as above, and cga_ff_per_um,
#           cc_one_ff_per_um, aggressors, end, topology added. With one neighbour the
#           values are combine's own.
proc ::usfx::wire::topology {pu name aggressors end} {
    if {$aggressors ni {1 2}} {
        ::usfx::fail WIRE "wire::topology $name: $aggressors aggressors (one or two: one on each side)"
    }
    ::usfx::oneof "wire::topology $name: end" $end {near far}
    foreach key {width_um area_af_um2 fringe_af_um cc_ff_per_um} {
        if {![dict exists $pu $key]} { ::usfx::fail WIRE "wire::topology: per-unit dict has no $key" }
    }
    set w [dict get $pu width_um]
    set area [dict get $pu area_af_um2]
    set fringe [dict get $pu fringe_af_um]
    set cc1 [dict get $pu cc_ff_per_um]
    return [dict merge $pu [dict create \
        cg_ff_per_um      [::usfx::af2ff [expr {$area * $w + $fringe * (2.0 - $aggressors)}]] \
        cga_ff_per_um     [::usfx::af2ff [expr {$area * $w + $fringe * 1.0}]] \
        cc_ff_per_um      [expr {$aggressors * $cc1}] \
        cc_one_ff_per_um  $cc1 \
        aggressors        $aggressors \
        end               $end \
        topology          $name]]
}

# usfx::wire::read_text --
#   Purpose: the whole text of a file. Result: string; {USFX WIRE} naming it if unreadable.
proc ::usfx::wire::read_text {path} {
    if {[catch {open $path r} fh]} {
        ::usfx::fail WIRE "wire: cannot read [file tail $path]"
    }
    set text [read $fh]
    close $fh
    return $text
}

# usfx::wire::kit_relative --
#   Purpose: a kit file's name relative to PDK_ROOT (kit name first), for messages and
#            reports, so no path of this machine is written. Pure.
proc ::usfx::wire::kit_relative {kit path} {
    if {[dict exists $kit dir] && [dict exists $kit name]} {
        set dir [dict get $kit dir]
        if {[string first $dir/ $path] == 0} {
            return [dict get $kit name]/[string range $path [string length $dir/] end]
        }
    }
    return [file tail $path]
}

# usfx::wire::derivation --
#   Purpose: the derivation of the per-unit values, step by step with numbers and units,
#            for the report (the citations from usfx::wire::reference).
#   Arguments: pu (dict from perunit).
#   Result: list of text lines.
proc ::usfx::wire::derivation {pu} {
    foreach key {layer under width_um space_um r_ohm_per_um cg_ff_per_um cc_ff_per_um
                 sheet_mohm_sq area_af_um2 fringe_af_um sidewall_af_um sidewall_offset_um
                 style sidewall_line} {
        if {![dict exists $pu $key]} {
            ::usfx::fail WIRE "wire::derivation: per-unit dict has no $key"
        }
        set $key [dict get $pu $key]
    }
    variable rcx_title
    variable magic_layer
    set ref [reference $layer $under]
    set techname [expr {[dict exists $pu magic_tech_file] ? [dict get $pu magic_tech_file] : "the Magic tech file"}]
    set lefname [expr {[dict exists $pu tech_lef_file] ? [dict get $pu tech_lef_file] : "the tech LEF"}]
    lassign [dict get $magic_layer $layer] types plane
    set g {apply {{v} {format %.6g $v}}}
    set cg_area [expr {$area_af_um2 * $width_um}]
    set cg_af [expr {$cg_area + $fringe_af_um}]
    set cc_af [expr {$sidewall_af_um / ($space_um + $sidewall_offset_um)}]
    set lines {}
    lappend lines "Wire: $layer at minimum width, one $layer neighbour at minimum spacing on one side."
    lappend lines "Ground reference: $layer over $under. The kit's \"$rcx_title\" has no row\
        for metal over bare field; $under is the documented layer beneath $layer used here."
    lappend lines "W = [{*}$g $width_um] um: $lefname, LAYER $layer WIDTH."
    lappend lines "S = [{*}$g $space_um] um: $lefname, LAYER $layer smallest SPACING /\
        SPACINGTABLE entry."
    lappend lines "Rsheet = [{*}$g $sheet_mohm_sq] mohm/sq: [dict get $ref sheet_source]."
    lappend lines "R = Rsheet / W = [{*}$g $sheet_mohm_sq] mohm/sq / [{*}$g $width_um] um\
        = [{*}$g [::usfx::mohm2ohm $sheet_mohm_sq]] ohm/sq / [{*}$g $width_um] um\
        = [{*}$g $r_ohm_per_um] ohm/um."
    lappend lines "Carea = [{*}$g $area_af_um2] aF/um^2: [dict get $ref area_source]."
    lappend lines "Cfringe = [{*}$g $fringe_af_um] aF/um: [dict get $ref fringe_source]."
    lappend lines "Cg = Carea*W + Cfringe*1 = [{*}$g $area_af_um2] aF/um^2 * [{*}$g $width_um] um\
        + [{*}$g $fringe_af_um] aF/um * 1 = [{*}$g $cg_area] + [{*}$g $fringe_af_um]\
        = [{*}$g $cg_af] aF/um = [{*}$g $cg_ff_per_um] fF/um."
    lappend lines "Only the outer edge's fringe is counted: the inner edge faces the neighbour\
        at minimum spacing, and its downward fringe is taken as shielded by the neighbour\
        (that field ends on the neighbour and is carried by Cc)."
    lappend lines "Sidewall rule: $techname line $sidewall_line, extraction style $style (the\
        first style of the extract section; its first variant is Magic's default):\
        defaultsidewall $types $plane [{*}$g $sidewall_af_um] [{*}$g $sidewall_offset_um]\
        (CAP = [{*}$g $sidewall_af_um] aF, OFFSET = [{*}$g $sidewall_offset_um] um)."
    lappend lines "Magic's sidewall coupling for run length L at separation S is\
        CAP*L/(S+OFFSET) (extract/ExtCouple.c, extSideCommon; units microns)."
    lappend lines "Cc = CAP/(S+OFFSET) = [{*}$g $sidewall_af_um] aF / ([{*}$g $space_um] um\
        + [{*}$g $sidewall_offset_um] um) = [{*}$g $cc_af] aF/um = [{*}$g $cc_ff_per_um] fF/um."
    lappend lines "Cc/Cg = [{*}$g $cc_ff_per_um] / [{*}$g $cg_ff_per_um]\
        = [format %.4f [expr {$cc_ff_per_um / $cg_ff_per_um}]]."
    lappend lines "Folded load of a victim of length L at switch factor SF:\
        C = L*(Cg + SF*Cc) + Cpin (fF, L in um)."
    return $lines
}

# usfx::wire::topology_lines --
#   Purpose: the report's lines on the topologies' per-unit values (usfx::wire::topology):
#            how the victim's ground and coupling capacitance follow its neighbours. Pure.
#   Arguments: pu (wire::perunit's, one neighbour), tpus (topology per-unit dicts).
#   Result: list of text lines.
proc ::usfx::wire::topology_lines {pu tpus} {
    set g {apply {{v} {format %.6g $v}}}
    set area [expr {[dict get $pu area_af_um2] * [dict get $pu width_um]}]
    set lines [list "Topologies: a wire's ground capacitance counts only its edges that face no\
        neighbour. With two aggressors (one on each side) both of the victim's edges face one:\
        Cg = Carea*W = [{*}$g $area] aF/um = [{*}$g [::usfx::af2ff $area]] fF/um, and it couples Cc to\
        each, 2*Cc in all (a fold Cg + SF*2Cc puts the factor on each aggressor's Cc). Each\
        aggressor wire has one free edge: its Cg is the one-neighbour value above."]
    foreach t $tpus {
        lappend lines "[dict get $t topology]: [dict get $t aggressors] aggressor(s), driven from the\
            [expr {[dict get $t end] eq "near" ? "victim's side" : "far end"}]; victim Cg [{*}$g [dict get $t cg_ff_per_um]] fF/um,\
            Cc to all aggressors [{*}$g [dict get $t cc_ff_per_um]] fF/um (Cc/Cg [format %.4f [expr {[dict get $t cc_ff_per_um] / [dict get $t cg_ff_per_um]}]]),\
            each aggressor's Cg [{*}$g [dict get $t cga_ff_per_um]] fF/um."
    }
    return $lines
}

# usfx::wire::fold --
#   Purpose: the one fold rule: a wire's ground capacitance with a switch factor folded
#            in, Cg + SF*Cc (per um, or lumped: the same rule on either), in that order of
#            operations. Pure.
#   Arguments: cmd (name for messages), cg, cc (fF or fF/um), factor.
#   Result: fF (or fF/um); may be <= 0 for a negative factor (usfx::wire::check_fold
#           refuses such a factor); {USFX WIRE} naming the value that is not a number.
proc ::usfx::wire::fold {cmd cg cc factor} {
    set g [check_number $cmd cg $cg]
    set c [check_number $cmd cc $cc]
    set f [check_number $cmd factor $factor]
    return [expr {$g + $f * $c}]
}

# usfx::wire::folded_per_um --
#   Purpose: folded capacitance per um, cg + F*cc, from a per-unit dict (usfx::wire::fold).
#            Pure.
#   Arguments: cmd (name for messages), pu (per-unit dict), factor.
#   Result: fF/um (may be <= 0 for a negative factor).
proc ::usfx::wire::folded_per_um {cmd pu factor} {
    lassign [Cg_cc $cmd $pu] cg cc
    return [fold $cmd $cg $cc $factor]
}

# usfx::wire::folded_ff --
#   Purpose: a wire's folded load, L*(cg + F*cc) (usfx::wire::fold per um, times the
#            length, in that order). Pure.
#   Arguments: cmd (name for messages), pu (per-unit dict), length_um (>= 0), factor.
#   Result: fF (may be <= 0 for a negative factor); {USFX WIRE} naming a bad value.
proc ::usfx::wire::folded_ff {cmd pu length_um factor} {
    set len [check_number $cmd length_um $length_um 0]
    return [expr {$len * [folded_per_um $cmd $pu $factor]}]
}

# usfx::wire::Cg_cc (internal) --
#   Purpose: a per-unit dict's cg and cc (fF/um), cc above 0.
#   Result: {cg cc}; {USFX WIRE} naming a missing key or a cc not above 0.
proc ::usfx::wire::Cg_cc {cmd pu} {
    foreach key {cg_ff_per_um cc_ff_per_um} {
        if {![dict exists $pu $key]} {
            ::usfx::fail WIRE "$cmd: per-unit dict has no $key"
        }
    }
    return [list [dict get $pu cg_ff_per_um] [dict get $pu cc_ff_per_um]]
}

# usfx::wire::zero_factor --
#   Purpose: the switch factor at which a folded wire's node capacitance reaches 0:
#            -Cg/Cc. A fold at or below it cannot be run (usfx::wire::check_fold). Pure.
#   Arguments: cmd (name for messages), pu (per-unit dict, cc above 0).
#   Result: the factor; {USFX WIRE} for a missing key or a cc not above 0.
proc ::usfx::wire::zero_factor {cmd pu} {
    lassign [Positive_cc $cmd $pu] cg cc
    return [expr {-$cg / $cc}]
}

# usfx::wire::floor_factor --
#   Purpose: the fold's floor: the lowest switch factor a folded wire is run at,
#            floor_share of the zero factor, -0.95*Cg/Cc (every node keeps 5% of its Cg).
#            Pure.
#   Arguments: cmd (name for messages), pu (per-unit dict, cc above 0).
#   Result: the factor; {USFX WIRE} for a missing key or a cc not above 0.
proc ::usfx::wire::floor_factor {cmd pu} {
    variable floor_share
    lassign [Positive_cc $cmd $pu] cg cc
    return [expr {-$floor_share * $cg / $cc}]
}

# usfx::wire::check_fold --
#   Purpose: refuse a switch factor a folded wire cannot carry: at or below the zero
#            factor (usfx::wire::zero_factor) a node capacitance Cg + SF*Cc is <= 0. Pure.
#   Arguments: cmd (names the point in messages), pu (per-unit dict), factor.
#   Result: the factor, as given; {USFX FOLD} naming cmd and the factor at or below it,
#           {USFX WIRE} for a factor that is not a number.
proc ::usfx::wire::check_fold {cmd pu factor} {
    check_number $cmd factor $factor
    if {$factor <= [zero_factor $cmd $pu]} {
        ::usfx::fail FOLD "$cmd: factor $factor leaves a wire node capacitance <= 0 (Cg + sf*Cc); it cannot be folded"
    }
    return $factor
}

# usfx::wire::Positive_cc (internal) --
#   Purpose: a per-unit dict's cg and cc for a factor bound: cc must be a number above 0.
#   Result: {cg cc}; {USFX WIRE} naming the key otherwise.
proc ::usfx::wire::Positive_cc {cmd pu} {
    lassign [Cg_cc $cmd $pu] cg cc
    check_number $cmd cg_ff_per_um $cg
    if {[check_number $cmd cc_ff_per_um $cc] <= 0} {
        ::usfx::fail WIRE "$cmd: cc_ff_per_um $cc is not above 0: no factor bounds the fold"
    }
    return [list $cg $cc]
}

# usfx::wire::check_number --
#   Purpose: a finite real value of key -what, optionally not below min.
#   Result: the value as a double; {USFX WIRE} naming the key otherwise.
proc ::usfx::wire::check_number {cmd what value {min ""}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        ::usfx::fail WIRE "$cmd: -$what is not a number: \"$value\""
    }
    if {$min ne "" && $value < $min} {
        ::usfx::fail WIRE "$cmd: -$what $value is below $min"
    }
    return [expr {double($value)}]
}

# usfx::wire::limits --
#   Purpose: total folded load capacitance of a victim wire with its pin load. Pure.
#   Arguments: pu (per-unit dict), -length_um L (>= 0), -factor F (switch factor),
#              -pin_cap_ff C (>= 0, default 0).
#   Result: L*(cg + F*cc) + C in fF. It is below C, and can be negative, for a negative
#           F when cc > cg; a deck must not use a node capacitance <= 0.
proc ::usfx::wire::limits {pu args} {
    set cmd wire::limits
    set o [::usfx::keys $cmd $args {length_um required factor required pin_cap_ff {default 0}}]
    set len [check_number $cmd length_um [dict get $o length_um] 0]
    set pin [check_number $cmd pin_cap_ff [dict get $o pin_cap_ff] 0]
    return [expr {[folded_ff $cmd $pu $len [dict get $o factor]] + $pin}]
}

# usfx::wire::max_length_um --
#   Purpose: longest victim wire whose folded load with the pin load stays within a
#            maximum capacitance. Pure.
#   Arguments: pu (per-unit dict), -max_cap_ff M, -factor F, -pin_cap_ff C (default 0).
#   Result: (M - C) / (cg + F*cc) in um.
#   Errors: {USFX WIRE} when C > M, or when cg + F*cc <= 0 (no limit), naming the factor.
proc ::usfx::wire::max_length_um {pu args} {
    set cmd wire::max_length_um
    set o [::usfx::keys $cmd $args {max_cap_ff required factor required pin_cap_ff {default 0}}]
    set max [check_number $cmd max_cap_ff [dict get $o max_cap_ff] 0]
    set pin [check_number $cmd pin_cap_ff [dict get $o pin_cap_ff] 0]
    set factor [dict get $o factor]
    set per [folded_per_um $cmd $pu $factor]
    if {$per <= 0} {
        ::usfx::fail WIRE "$cmd: folded capacitance per um is [format %.6g $per] fF/um at\
            factor $factor: no length limit"
    }
    if {$pin > $max} {
        ::usfx::fail WIRE "$cmd: pin cap $pin fF exceeds max cap $max fF"
    }
    return [expr {($max - $pin) / $per}]
}

# usfx::wire::check_segments --
#   Purpose: segment count check. Result: the count; {USFX WIRE} naming it otherwise.
proc ::usfx::wire::check_segments {cmd n} {
    if {![string is integer -strict $n] || $n < 1} {
        ::usfx::fail WIRE "$cmd: -segments must be an integer >= 1, got \"$n\""
    }
    return [expr {int($n)}]
}

# usfx::wire::check_prefix --
#   Purpose: node prefix check (a letter, then letters or digits). Result: the prefix.
proc ::usfx::wire::check_prefix {cmd key p} {
    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $p]} {
        ::usfx::fail WIRE "$cmd: -$key \"$p\" must be a letter followed by letters or digits"
    }
    return $p
}

# usfx::wire::wire_lines --
#   Purpose: element lines of one pi-segmented wire: resistors R<p>_<i> (i = 1..N,
#            between <p>(i-1) and <p>i, value {r_seg}) and ground caps Cg<p>_<k>
#            (k = 0..N, {cparam/2} at nodes 0 and N, {cparam} inside). Pure.
proc ::usfx::wire::wire_lines {n p cparam} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend out "R${p}_$i $p[expr {$i - 1}] $p$i {r_seg}"
    }
    for {set k 0} {$k <= $n} {incr k} {
        set v [expr {$k == 0 || $k == $n ? "{$cparam/2}" : "{$cparam}"}]
        lappend out "Cg${p}_$k $p$k 0 $v"
    }
    return $out
}

# usfx::wire::check_unique --
#   Purpose: element names and node sets of a netlist must not collide (SPICE names are
#            case-insensitive). Arguments: cmd, lines, nodesets (list of node lists).
proc ::usfx::wire::check_unique {cmd lines nodesets} {
    set seen [dict create]
    foreach line $lines {
        set name [string tolower [lindex $line 0]]
        if {[dict exists $seen $name]} {
            ::usfx::fail WIRE "$cmd: element name $name would be used twice"
        }
        dict set seen $name 1
    }
    set nodes [dict create]
    foreach set $nodesets {
        foreach node $set {
            set key [string tolower $node]
            if {[dict exists $nodes $key]} {
                ::usfx::fail WIRE "$cmd: node $node would belong to two wires; choose other prefixes"
            }
            dict set nodes $key 1
        }
    }
}

# usfx::wire::single_netlist --
#   Purpose: SPICE element lines of one wire as N pi segments (no .subckt wrapper). Pure.
#   Arguments: -segments N (integer >= 1), -prefix P (default v).
#   Result: list of element lines: N resistors {r_seg}, N+1 ground caps ({cgv_seg/2} at
#           P0 and PN, {cgv_seg} inside). Nodes P0..PN; ground is 0. The deck defines
#           r_seg and cgv_seg with .param.
proc ::usfx::wire::single_netlist {args} {
    set cmd wire::single_netlist
    set o [::usfx::keys $cmd $args {segments required prefix {default v}}]
    set n [check_segments $cmd [dict get $o segments]]
    set p [check_prefix $cmd prefix [dict get $o prefix]]
    set lines [wire_lines $n $p cgv_seg]
    check_unique $cmd $lines {}
    return $lines
}

# usfx::wire::pair_netlist --
#   Purpose: SPICE element lines of a victim and one aggressor wire (or two, one on
#            each side) as N coupled pi segments (no .subckt wrapper). Pure.
#   Arguments: -segments N (integer >= 1), -victim_prefix V (default v),
#              -aggressor_prefix A (default a), -aggressor2_prefix B (default none: one
#              aggressor; a second wire B, built and coupled as A, follows A's lines).
#   Result: list of element lines, in this order:
#           victim resistors RV_i (V(i-1) Vi {r_seg}), victim ground caps CgV_k
#           (Vk 0, {cgv_seg/2} at k = 0 and N, {cgv_seg} inside), the same for the
#           aggressor with {cga_seg}, then coupling caps CcV_A_k (Vk Ak, {ccx_seg/2} at
#           k = 0 and N, {ccx_seg} inside). 5N+3 elements; nodes V0..VN, A0..AN.
#           The deck defines r_seg, cgv_seg, cga_seg and ccx_seg with .param.
proc ::usfx::wire::pair_netlist {args} {
    set cmd wire::pair_netlist
    set o [::usfx::keys $cmd $args {segments required victim_prefix {default v}
                                    aggressor_prefix {default a} aggressor2_prefix {default {}}}]
    set n [check_segments $cmd [dict get $o segments]]
    set v [check_prefix $cmd victim_prefix [dict get $o victim_prefix]]
    set aggs [list [check_prefix $cmd aggressor_prefix [dict get $o aggressor_prefix]]]
    if {[dict get $o aggressor2_prefix] ne ""} {
        lappend aggs [check_prefix $cmd aggressor2_prefix [dict get $o aggressor2_prefix]]
    }
    set lines [wire_lines $n $v cgv_seg]
    foreach a $aggs { lappend lines {*}[wire_lines $n $a cga_seg] }
    foreach a $aggs {
        for {set k 0} {$k <= $n} {incr k} {
            set c [expr {$k == 0 || $k == $n ? "{ccx_seg/2}" : "{ccx_seg}"}]
            lappend lines "Cc${v}_${a}_$k $v$k $a$k $c"
        }
    }
    set sets {}
    foreach p [concat [list $v] $aggs] {
        set nodes {}
        for {set k 0} {$k <= $n} {incr k} { lappend nodes $p$k }
        lappend sets $nodes
    }
    check_unique $cmd $lines $sets
    return $lines
}

package provide usfx::wire 0.1
