# CACE datasheet of the bank: rows of the sign-off configuration, conditions of the design specification

namespace eval tutam {
    # The bank's reads depend on matching through INL and misreads, so the read bench
    # also runs 30 mismatch samples at the typical corner.
    variable mismatch_benches {read}
    variable samples 30

    # CI runs one bench at one corner: the read bench, at the corner that sets the settling
    variable ci_bench {read ss_hot_low}

    # The trnoise transient takes minutes and now and then stops on too small a time step,
    # so the datasheet runs it at the typical corner only. Its static case sweeps.
    variable typical_benches {noise}

    # figures plotted against temperature and supply
    variable plots {
        read {settle_error_mv inl_pct}
        power {cycled_ua current_ratio}
    }

    variable pin_text {
        VDD    {power inout "supply"}
        VSS    {ground inout "ground"}
        IN     {analog input "sample input, written into the cell whose WT is high"}
        WT     {digital input "write strobe of each cell"}
        VR     {analog input "top-plate reset level"}
        IREF   {analog input "bias branch of the chip's IREF source"}
        CLK    {digital input "readout clock"}
        RST    {digital input "clears the readout tokens and the enables"}
        ALLON  {digital input "holds every buffer and the bias on. It changes only between readouts, because a read in progress when ALLON falls fails the settling row (settle_error_mv)"}
        TPREV  {digital input "the previous bank's last tokens (its TLAST)"}
        TIN    {digital input "readout token into cell 0"}
        TNEXT  {digital input "the next bank's first tokens (its TFIRST)"}
        TOUT   {digital output "readout token out of cell 15"}
        TLAST  {digital output "copies of the last tokens, for the next bank's TPREV"}
        TFIRST {digital output "copies of the first tokens, for the previous bank's TNEXT"}
        COL    {analog output "column, the read cell's buffer output"}
    }
}

# [[spec]] tables of a sign-off configuration and of the files it includes
proc tutam::read_rows {path root} {
    set rows {}
    set includes {}
    set row {}
    set inside 0
    set number 0
    foreach line [read_lines $path "sign-off configuration"] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string match #* $text]} continue
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$text eq {[[spec]]}}]
            set row [dict create source $path]
            continue
        }
        if {!$inside && ![regexp {^include\s*=} $text]} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $text -> key value]} {
            error "$path:$number can't be read: $text"
        }
        set value [toml_value $path $number $value]
        if {!$inside} {
            lappend includes $value
        } elseif {[dict exists $row $key]} {
            error "$path:$number gives $key twice"
        } else {
            dict set row $key $value
        }
    }
    if {$inside} {
        lappend rows $row
    }
    set included {}
    foreach include $includes {
        foreach row [read_rows [file join $root $include] $root] {
            dict set row locked 1
            lappend included $row
        }
    }
    set rows [concat $included $rows]
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "[dict get $row source] has a \[\[spec\]\] without $key"
            }
        }
        if {![regexp {^[A-Za-z_0-9]+\.[A-Za-z_0-9]+$} [dict get $row figure]]} {
            error "[dict get $row source]: row [dict get $row name] has no BENCH.NAME figure"
        }
    }
    return $rows
}

# strings, numbers, booleans and one-line arrays of strings, with a trailing comment
proc tutam::toml_value {path number text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^"([^"\\]*)"$} $item -> string]} {
                error "$path:$number has an array that is not of plain strings: $text"
            }
            lappend list $string
        }
        return $list
    }
    regexp {^([^#]*)} $text -> bare
    set bare [string trim $bare]
    if {$bare in {true false}} {
        return [expr {$bare eq "true"}]
    }
    if {[string is double -strict $bare]} {
        return $bare
    }
    error "$path:$number has a value that can't be read: $text"
}

# figures a template writes to its data file, in order
proc tutam::template_figures {path} {
    set found {}
    foreach line [read_lines $path "CACE template"] {
        if {[regexp {^echo (.*) > .*\.data$} [string trim $line] -> words]} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "$path must write its data file on exactly one echo line, not [llength $found]"
    }
    set figures {}
    foreach word [lindex $found 0] {
        if {![regexp {^\$&([A-Za-z_0-9]+)$} $word -> name]} {
            error "$path writes $word, which is not a vector"
        }
        lappend figures $name
    }
    return $figures
}

proc tutam::wrap_words {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
}

proc tutam::yaml_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# the spec entry of one row, limits in the unit the bench prints
proc tutam::spec_lines {row indent} {
    set pad [string repeat " " $indent]
    set figure [lindex [split [dict get $row figure] .] 1]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    set display [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    if {[dict exists $row unit] && [dict get $row unit] ne ""} {
        append display " ([dict get $row unit])"
    }
    set description "sign-off row [dict get $row name]"
    if {$stretch} {
        append description ", stretch"
    }
    if {[dict exists $row statistic]} {
        append description ", [dict get $row statistic] of [dict get $row samples] samples"
    }
    set lines [list "$pad$figure:" "$pad  display: [yaml_string $display]" \
                   "$pad  description: [yaml_string $description]"]
    set limits 0
    foreach {key entry} {min minimum max maximum} {
        if {![dict exists $row $key]} continue
        incr limits
        lappend lines "$pad  $entry:" "$pad    value: [dict get $row $key]"
        if {$stretch} {
            lappend lines "$pad    fail: false"
        }
    }
    if {$limits == 0} {
        lappend lines "$pad  typical:" "$pad    value: any"
    }
    return $lines
}

proc tutam::condition_lines {conditions indent} {
    set pad [string repeat " " $indent]
    set lines {}
    dict for {name values} $conditions {
        lappend lines "$pad$name:" "$pad  enumerate: \[[join $values {, }]\]"
    }
    return $lines
}

# one parameter: a bench's template, its rows, and the conditions that differ from the defaults
proc tutam::parameter_lines {name display bench figures rows conditions {collate ""} {script ""} {plotted {}}} {
    set lines [list "  $name:" "    display: [yaml_string $display]" "    spec:"]
    set specified 0
    foreach row $rows {
        lappend lines {*}[spec_lines $row 6]
        incr specified
    }
    if {$specified == 0} {
        error "the bench $bench has no row to characterise"
    }
    lappend lines "    tool:" "      ngspice:" "        template: $bench.sch" "        format: ascii" \
        "        suffix: .data" "        jobs: 1" "        variables: \[[join $figures {, }]\]"
    if {$collate ne ""} {
        lappend lines "        collate: $collate"
    }
    if {$script ne ""} {
        lassign $script file outputs
        lappend lines "        script: $file" "        script_variables: \[[join $outputs {, }]\]"
    }
    if {[dict size $conditions] > 0} {
        lappend lines "    conditions:" {*}[condition_lines $conditions 6]
    }
    if {[llength $plotted] > 0} {
        lappend lines "    plot:"
        foreach figure $plotted {
            if {$figure ni $figures} {
                error "the template of $bench does not write the plotted figure $figure"
            }
            foreach axis {temperature vdd} {
                lappend lines "      ${figure}_$axis:" "        type: xyplot" "        xaxis: $axis" "        yaxis: $figure"
            }
        }
    }
    return $lines
}

# processes of the specification's corners, each with one setting of the passives
proc tutam::corner_processes {spec templates} {
    set processes [dict create]
    dict for {name corner} [dict get $spec corners] {
        set process [dict get $corner process]
        set rescap [dict get $corner rescap]
        if {[dict exists $processes $process] && [dict get $processes $process] ne $rescap} {
            error "corner $name puts $process with $rescap passives, another corner with [dict get $processes $process]"
        }
        if {![file isfile [file join $templates corner_$process.spice]]} {
            error "no CACE corner file corner_$process.spice in $templates"
        }
        dict set processes $process $rescap
    }
    return $processes
}

proc tutam::corner_conditions {spec name} {
    if {![dict exists $spec corners $name]} {
        error "the specification has no corner $name"
    }
    set corner [dict get $spec corners $name]
    dict create corner [dict get $corner process] temperature [dict get $corner temp] vdd [dict get $corner vdd]
}

# The datasheet text. only: {bench corner} for a run of one bench at one corner.
proc tutam::datasheet {spec sizes rows templates design source {only {}}} {
    variable mismatch_benches
    variable samples
    variable pin_text
    variable plots
    variable typical_benches

    set processes [corner_processes $spec $templates]
    set typical [corner_conditions $spec tt]
    set cells [expr {int([size $sizes cells $source])}]
    lassign [bank_ports $cells [expr {int([size $sizes b_bias $source])}] [expr {int([size $sizes f $source])}]] inputs outputs

    set lines [list "# Written by tutam size from $source; do not edit" \
                   "name: $design" \
                   "description: [yaml_string "$cells-cell switched-capacitor-array bank with power-cycled readout buffers"]" \
                   "PDK: [dict get $spec kit]" "cace_format: 5.2" ""]
    set runs [expr {$only eq "" ? "build/cace/runs" : "build/cace/agreement"}]
    lappend lines "paths:" "  root: .." "  schematic: xschem" "  netlist: build/cace/netlist" \
        "  templates: cace/templates" "  scripts: cace/scripts" "  runs: $runs" \
        "  documentation: build/cace/documentation" ""

    lappend lines "pins:"
    foreach port [list VDD VSS {*}$inputs {*}$outputs] {
        regexp {^([A-Z]+)} $port -> base
        if {![dict exists $pin_text $base]} {
            error "no description of the port $port"
        }
        lassign [dict get $pin_text $base] type direction text
        if {$base eq "IREF"} {
            append text [format ", which carries %.4g uA into the bank (ibias of the parameter set, a quarter of the tail current)" \
                             [expr {[bias_current $sizes $source] * 1e6}]]
            append text [format ". The bank needs the branch's current within %.3g %% of its settled value at every time from 25 ns after another branch on its gate line steps from zero to full current or back to zero until the next clock edge, and at most %.3g pF of wire from IREF to ground" \
                             [expr {[dict get $spec iref_step_error] * 100}] [expr {[dict get $spec iref_wire_cap] * 1e12}]]
        }
        lappend lines "  $port:" "    description: [yaml_string $text]" "    type: $type" "    direction: $direction"
        if {$type ni {power ground}} {
            lappend lines "    Vmin: 0" "    Vmax: [dict get $spec vdd_max]"
        }
    }
    lappend lines ""

    set descriptions [list]
    dict for {process rescap} $processes {
        lappend descriptions "$process with $rescap resistors and capacitors"
    }
    lappend lines "default_conditions:" \
        "  corner:" "    display: Corner" "    description: [yaml_string [join $descriptions {, }]]" \
        "    enumerate: \[[join [dict keys $processes] {, }]\]" \
        "  temperature:" "    display: Temperature (°C)" \
        "    minimum: [dict get $spec temp_min]" "    typical: [dict get $typical temperature]" \
        "    maximum: [dict get $spec temp_max]" \
        "  vdd:" "    display: Supply (V)" \
        "    minimum: [dict get $spec vdd_min]" "    typical: [dict get $typical vdd]" \
        "    maximum: [dict get $spec vdd_max]" \
        "  mc:" "    display: Mismatch" "    typical: 0" \
        "  seed:" "    display: Seed" "    typical: 1" ""

    set benches {}
    set missing {}
    foreach row $rows {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[file isfile [file join $templates $bench.sch]]} {
            dict lappend benches $bench $row
        } elseif {[dict exists $row locked]} {
            lappend missing "[dict get $row name] ([dict get $row figure])"
        }
    }
    if {[llength $missing] > 0 && $only eq ""} {
        lappend lines "# Rows of the specification without a CACE template yet, so not characterised here:"
        foreach line [wrap_words [join $missing {, }] 86] {
            lappend lines "# $line"
        }
    }
    if {$only ne ""} {
        lassign $only bench corner
        if {![dict exists $benches $bench]} {
            error "no CACE template or no row for the bench $bench"
        }
        set benches [dict create $bench [dict get $benches $bench]]
    }

    lappend lines "parameters:"
    set seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend seeds $seed
    }
    set mismatch [dict create corner [list [dict get $typical corner]] \
                      temperature [list [dict get $typical temperature]] \
                      vdd [list [dict get $typical vdd]] mc 1 seed $seeds]
    dict for {bench bench_rows} $benches {
        set path [file join $templates $bench.sch]
        set figures [template_figures $path]
        set plain {}
        set sampled {}
        foreach row $bench_rows {
            set figure [lindex [split [dict get $row figure] .] 1]
            if {$figure ni $figures} {
                error "$path does not write the figure $figure of row [dict get $row name]"
            }
            if {[dict exists $row samples]} {
                lappend sampled $row
            } else {
                lappend plain $row
            }
        }
        if {$only ne ""} {
            set conditions [dict map {key value} [corner_conditions $spec $corner] {list $value}]
            lappend lines {*}[parameter_lines $bench "$bench bench at $corner" $bench $figures $plain $conditions]
            continue
        }
        if {[llength $plain] > 0 && $bench in $typical_benches} {
            set conditions [dict map {key value} $typical {list $value}]
            lappend lines {*}[parameter_lines $bench "$bench bench at the typical corner" $bench $figures $plain $conditions]
        } elseif {[llength $plain] > 0} {
            set plotted [expr {[dict exists $plots $bench] ? [dict get $plots $bench] : {}}]
            lappend lines {*}[parameter_lines $bench "$bench bench" $bench $figures $plain {} "" "" $plotted]
            if {$bench in $mismatch_benches} {
                lappend lines {*}[parameter_lines ${bench}_mismatch "$bench bench, $samples mismatch samples" \
                                      $bench $figures $plain $mismatch seed]
            }
        }
        if {[llength $sampled] > 0} {
            set outputs {}
            set sigma_rows {}
            foreach row $sampled {
                if {[dict get $row statistic] ne "sigma" || [dict get $row samples] != $samples} {
                    error "row [dict get $row name] asks for what the datasheet can't give: [dict get $row statistic] of [dict get $row samples]"
                }
                set sigma_row $row
                set figure "[lindex [split [dict get $row figure] .] 1]_sigma"
                dict set sigma_row figure $bench.$figure
                lappend outputs $figure
                lappend sigma_rows $sigma_row
            }
            lappend lines {*}[parameter_lines ${bench}_mismatch "$bench bench, $samples mismatch samples" \
                                  $bench $figures $sigma_rows $mismatch seed [list sigma.py $outputs]]
        }
    }
    return [join $lines \n]
}
