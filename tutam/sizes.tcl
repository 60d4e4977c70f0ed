# Sizes files: a Tcl dict of numbers, with comment lines

namespace eval tutam {}

proc tutam::read_sizes {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "can't read the sizes file $path"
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
    if {[llength $body] == 0} {
        error "$path holds no sizes"
    }

    set sizes [dict create]
    foreach {key value} $body {
        if {[dict exists $sizes $key]} {
            error "$path gives $key twice"
        }
        if {![string is double -strict $value]} {
            error "$path gives $key a value that is not a number: $value"
        }
        dict set sizes $key $value
    }
    return $sizes
}

proc tutam::size {sizes key {path "the sizes"}} {
    if {![dict exists $sizes $key]} {
        error "$path has no size $key"
    }
    dict get $sizes $key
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
