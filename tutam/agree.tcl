# tutam agree: figures of a CACE run beside the sign-off's figures of the same bench, corner and seed

namespace eval tutam {
    # Relative tolerance, absolute floor in the bench's unit, and the reason. CACE runs the
    # sign-off's own deck on a netlist that xschem writes again, with the cells in another
    # order, which moves the time steps and the figures read at one instant by a fraction
    # of a percent, and it echoes six digits. A swapped corner moves each of these figures
    # by 5 % or more.
    variable tolerances {
        default            {0.02 0     "same deck and netlist, other order of the cells"}
        settle_error_mv    {0.02 0.02  "read at one instant, 20 uV floor for the step of the transient"}
        allon_settle_mv    {0.02 0.02  "read at one instant, 20 uV floor for the step of the transient"}
        release_settle_mv  {0.02 0.02  "read at one instant, 20 uV floor for the step of the transient"}
        droop_mv           {0.02 2e-5  "droop of a few uV, 20 nV floor"}
        misread_cells      {0 0        "a count"}
        hold_misread_cells {0 0        "a count"}
        ktc_noise_uv       {0.15 0     "trnoise draws anew in every run, and two rms of 400 samples differ by about 5 % (one sigma)"}
    }
    variable compared_netlist schematic
}

# values.csv of a sign-off run, every netlist kept: row corner netlist -> value
proc tutam::read_all_values {path} {
    set lines [read_lines $path "sign-off figures"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of the sign-off's values.csv"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z_0-9]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "$path:$number can't be read: $line"
        }
        set corner [string trim [lindex [split [string trim $where \"] ,] 0]]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path:$number has no number for $row at $corner: $line"
        }
        if {$netlist ni {layout schematic}} {
            error "$path:$number names neither the layout nor the schematic: $line"
        }
        dict set values $row $corner $netlist $value
    }
    return $values
}

# conditions.yaml of one CACE run: name: value lines
proc tutam::read_conditions {path} {
    set conditions [dict create]
    set number 0
    foreach line [read_lines $path "CACE conditions"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z_0-9]+):\s*(.*)$} $line -> name value]} {
            error "$path:$number can't be read: $line"
        }
        dict set conditions $name [string trim [string trim $value] "'\""]
    }
    foreach name {corner temperature vdd mc seed} {
        if {![dict exists $conditions $name]} {
            error "$path has no $name"
        }
    }
    return $conditions
}

# the one line of numbers that a template echoes, one for each of its figures
proc tutam::read_data {path figures} {
    set lines {}
    foreach line [read_lines $path "CACE data file"] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] lines of figures, not one"
    }
    set numbers [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $numbers] != [llength $figures]} {
        error "$path holds [llength $numbers] figures, the template writes [llength $figures]"
    }
    set data [dict create]
    foreach figure $figures number $numbers {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            error "$path gives $figure no number: $number"
        }
        dict set data $figure $number
    }
    return $data
}

proc tutam::only_file {pattern what} {
    set found [glob -nocomplain $pattern]
    if {[llength $found] != 1} {
        error "[llength $found] ${what}s match $pattern, not one"
    }
    lindex $found 0
}

# Every run of the CACE run folder: parameter bench conditions figures, one for each
# simulation, with the samples of a collated run as separate runs.
proc tutam::read_cace_run {folder} {
    set run [only_file [file join $folder RUN_*] "CACE run folder"]
    set parameters [lsort [glob -nocomplain -type d [file join $run parameters *]]]
    if {[llength $parameters] == 0} {
        error "$run has no parameters"
    }
    set runs {}
    foreach parameter $parameters {
        set template [only_file [file join $parameter *.sch] "template"]
        set bench [file rootname [file tail $template]]
        set figures [template_figures $template]
        set leaves {}
        foreach outer [lsort [glob -nocomplain -type d [file join $parameter run_*]]] {
            set inner [lsort [glob -nocomplain -type d [file join $outer run_*]]]
            if {[llength $inner] == 0} {
                lappend leaves $outer
            } else {
                lappend leaves {*}$inner
            }
        }
        if {[llength $leaves] == 0} {
            error "$parameter has no runs"
        }
        foreach leaf $leaves {
            set conditions [read_conditions [file join $leaf conditions.yaml]]
            set data [read_data [only_file [file join $leaf *.data] "data file"] $figures]
            lappend runs [list [file tail $parameter] $bench $conditions $data]
        }
    }
    return $runs
}

# the specification's corner of a process, temperature and supply, or ""
proc tutam::corner_of {corners conditions} {
    dict for {name corner} $corners {
        if {[dict get $corner process] eq [dict get $conditions corner]
            && abs([dict get $corner temp] - [dict get $conditions temperature]) < 1e-6
            && abs([dict get $corner vdd] - [dict get $conditions vdd]) < 1e-6} {
            return $name
        }
    }
    return ""
}

proc tutam::sample_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {sqrt($squares / ($count - 1))}
}

proc tutam::tolerance {figure} {
    variable tolerances
    if {[dict exists $tolerances $figure]} {
        return [dict get $tolerances $figure]
    }
    dict get $tolerances default
}

# one comparison: returns {line failure off}
proc tutam::agree_one {figure corner cace signoff} {
    lassign [tolerance $figure] relative floor reason
    set allowed [expr {$relative * abs($signoff) + $floor}]
    set difference [expr {abs($cace - $signoff)}]
    set off [expr {$signoff == 0 ? ($difference == 0 ? 0.0 : 1.0) : $difference / abs($signoff)}]
    set failure ""
    set verdict agrees
    if {$difference > $allowed} {
        set verdict DIFFERS
        set failure [format "%s at %s: CACE %.6g, sign-off %.6g, %.6g apart, more than the %.6g allowed (%s)" \
                         $figure $corner $cace $signoff $difference $allowed $reason]
    }
    set line [format "%-20s %-12s %12.6g %12.6g %8.2f%%  %s" $figure $corner $cace $signoff [expr {$off * 100}] $verdict]
    list $line $failure $off
}

# Compares every run at a corner of the specification, and the sigma of every sampled row.
# Returns {lines failures}.
proc tutam::agree {runs rows corners values} {
    variable compared_netlist
    set lines {}
    set failures {}
    lappend lines [format "%-20s %-12s %12s %12s %9s  %s" figure corner CACE sign-off off verdict]

    set by_figure [dict create]
    foreach row $rows {
        dict lappend by_figure [dict get $row figure] $row
    }

    set compared 0
    set elsewhere 0
    set unrowed {}
    set worst {}
    set samples [dict create]
    foreach run $runs {
        lassign $run parameter bench conditions data
        set corner [corner_of $corners $conditions]
        set sampled [expr {[dict get $conditions mc] != 0}]
        dict for {figure value} $data {
            set key $bench.$figure
            if {![dict exists $by_figure $key]} {
                if {$key ni $unrowed} {
                    lappend unrowed $key
                }
                continue
            }
            foreach row [dict get $by_figure $key] {
                set name [dict get $row name]
                if {[dict exists $row statistic]} {
                    if {$sampled && $corner ne ""} {
                        dict lappend samples [list $name $corner] $value
                    }
                    continue
                }
                if {$sampled || $corner eq ""} {
                    incr elsewhere
                    continue
                }
                if {![dict exists $values $name $corner $compared_netlist]} {
                    lappend failures "$parameter: no sign-off figure of $name at $corner on the $compared_netlist"
                    continue
                }
                lassign [agree_one $name $corner $value [dict get $values $name $corner $compared_netlist]] line failure off
                lappend lines $line
                if {$failure ne ""} {
                    lappend failures $failure
                }
                if {$worst eq "" || $off > [lindex $worst 1]} {
                    set worst [list "$name at $corner" $off]
                }
                incr compared
            }
        }
    }

    dict for {key group} $samples {
        lassign $key name corner
        if {![dict exists $values $name $corner $compared_netlist]} {
            lappend failures "no sign-off figure of $name at $corner on the $compared_netlist"
            continue
        }
        set sigma [sample_sigma $group]
        lassign [agree_one $name $corner $sigma [dict get $values $name $corner $compared_netlist]] line failure off
        lappend lines "$line ([llength $group] samples)"
        if {$failure ne ""} {
            lappend failures $failure
        }
        if {$worst eq "" || $off > [lindex $worst 1]} {
            set worst [list "$name at $corner" $off]
        }
        incr compared
    }

    if {$compared == 0} {
        lappend failures "no CACE figure stands at a corner of the specification beside a sign-off figure"
    } else {
        lappend lines [format "%d figures compared, the farthest apart %s (%.2f %%)" $compared \
                           [lindex $worst 0] [expr {[lindex $worst 1] * 100}]]
    }
    if {$elsewhere > 0} {
        lappend lines "$elsewhere figures at conditions the sign-off does not run, not compared"
    }
    if {[llength $unrowed] > 0} {
        lappend lines "figures of no sign-off row, not compared: [join $unrowed {, }]"
    }
    list $lines $failures
}

proc tutam::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set border [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $border]
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
        if {$row eq $header} {
            lappend lines $border
        }
    }
    lappend lines $border
}

# The figures of a CACE run as reStructuredText: a line for each run of a sweep, and the
# least, mean and largest figure over the samples of a mismatch run.
proc tutam::summary {folder plots} {
    set run [only_file [file join $folder RUN_*] "CACE run folder"]
    set by_parameter [dict create]
    foreach item [read_cace_run $folder] {
        dict lappend by_parameter [lindex $item 0] $item
    }
    set title "CACE run [file tail $run]"
    set lines [list ".. Written by tutam summary from the CACE run [file tail $run]; do not edit" "" \
                   $title [string repeat = [string length $title]] ""]
    dict for {parameter runs} $by_parameter {
        lappend lines $parameter [string repeat - [string length $parameter]] ""
        set figures [dict keys [lindex $runs 0 3]]
        if {[dict get [lindex $runs 0 2] mc] != 0} {
            set table {}
            foreach figure $figures {
                set values [lmap item $runs {dict get [lindex $item 3] $figure}]
                set sum 0.0
                foreach value $values {
                    set sum [expr {$sum + $value}]
                }
                lappend table [list $figure [format %.4g [tcl::mathfunc::min {*}$values]] \
                                   [format %.4g [expr {$sum / [llength $values]}]] \
                                   [format %.4g [tcl::mathfunc::max {*}$values]]]
            }
            set first [lindex $runs 0 2]
            lappend lines "[llength $runs] mismatch samples at [dict get $first corner], [dict get $first temperature] °C and [dict get $first vdd] V." ""
            lappend lines {*}[rst_table {figure least mean largest} $table] ""
        } else {
            set table {}
            foreach item $runs {
                lassign $item name bench conditions data
                set row [list [dict get $conditions corner] [dict get $conditions temperature] [dict get $conditions vdd]]
                foreach figure $figures {
                    lappend row [format %.4g [dict get $data $figure]]
                }
                lappend table $row
            }
            lappend lines {*}[rst_table [list corner "temp (°C)" "vdd (V)" {*}$figures] $table] ""
        }
        foreach plot [lsort [glob -nocomplain -tails -directory [file join $run parameters $parameter] *.png]] {
            lappend lines ".. image:: $plots/${parameter}_$plot" ""
        }
    }
    return [join $lines \n]
}
