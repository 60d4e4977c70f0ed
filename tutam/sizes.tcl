# Sizes files: a Tcl dict of numbers, with comment lines

namespace eval tutam {}

# names and values of a file, without its comment lines, each name once
proc tutam::read_pairs {path what} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "can't read the $what $path"
    }
    set text [read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {[string match #* [string trim $line]]} continue
        append body $line \n
    }
    if {![string is list $body] || [llength $body] % 2 != 0} {
        error "$path is not a list of names and values"
    }
    set pairs [dict create]
    foreach {key value} $body {
        if {[dict exists $pairs $key]} {
            error "$path gives $key twice"
        }
        dict set pairs $key $value
    }
    return $pairs
}

proc tutam::read_sizes {path} {
    set sizes [read_pairs $path "sizes file"]
    if {[dict size $sizes] == 0} {
        error "$path holds no sizes"
    }
    dict for {key value} $sizes {
        if {![string is double -strict $value]} {
            error "$path gives $key a value that is not a number: $value"
        }
    }
    return $sizes
}

proc tutam::size {sizes key {path "the sizes"}} {
    if {![dict exists $sizes $key]} {
        error "$path has no size $key"
    }
    dict get $sizes $key
}

# current into IREF, for a diode of a quarter of the tail
proc tutam::bias_current {sizes {path "the sizes"}} {
    expr {[size $sizes i_tail $path] / 4.0}
}

# Names that a schematic asks for with [size NAME]
proc tutam::schematic_keys {schematic} {
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    set keys {}
    foreach {match key} [regexp -all -inline -- {\[size ([A-Za-z_0-9]+)\]} $text] {
        lappend keys $key
    }
    lsort -unique $keys
}

proc tutam::check_schematic {schematic path} {
    set sizes [read_sizes $path]
    foreach key [schematic_keys $schematic] {
        size $sizes $key $path
    }
}
