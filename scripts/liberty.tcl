# ------------------------------------------------------------------
# liberty.tcl   Liberty reader and writer for mavote
# ------------------------------------------------------------------
# A parsed statement is a list {kind name args body}. kind is attr
# (args holds the value), complex (args holds the list of arguments)
# or group (args as complex, body holds the statements inside).
# Quoted strings are stored without their quotes.

namespace eval liberty {
    variable token_pattern {"[^"]*"|[A-Za-z0-9_.+\-!&|*^'$\[\]<>=~@/]+|[(){}:;,]}
}

# ------------------------------------------------------------------ reader
proc liberty::tokens {text} {
    variable token_pattern
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set rest [regsub -all $token_pattern $text ""]
    if {[string trim $rest] ne ""} {
        set bad [string index [string trim $rest] 0]
        error "liberty: unreadable character '$bad'"
    }
    return [regexp -all -inline $token_pattern $text]
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc liberty::parse {text} {
    set tokens [tokens $text]
    set position 0
    set statements [parse_body $tokens position 0]
    if {$position != [llength $tokens]} {
        error "liberty: text after the last group"
    }
    return $statements
}

proc liberty::parse_body {tokens positionVar nested} {
    upvar 1 $positionVar position
    set statements {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            if {!$nested} {
                error "liberty: unmatched '\}'"
            }
            return $statements
        }
        if {[string first $name "(){}:;,"] >= 0 || [string index $name 0] eq "\""} {
            error "liberty: expected a name, found '$name'"
        }
        set next [lindex $tokens [incr position]]
        switch -- $next {
            : {
                set value [lindex $tokens [incr position]]
                if {$value eq "" || [string first $value "(){}:;,"] >= 0} {
                    error "liberty: attribute $name has no value"
                }
                if {[lindex $tokens [incr position]] ne ";"} {
                    error "liberty: attribute $name does not end in ';'"
                }
                incr position
                lappend statements [list attr $name [unquote $value] {}]
            }
            ( {
                set arguments {}
                set expect value
                while 1 {
                    set token [lindex $tokens [incr position]]
                    if {$token eq ""} {
                        error "liberty: $name (...) is not closed"
                    }
                    if {$token eq ")"} break
                    if {$token eq ","} {
                        if {$expect ne "comma"} {
                            error "liberty: empty argument in $name (...)"
                        }
                        set expect value
                        continue
                    }
                    if {$expect ne "value" || [string first $token "(){}:;"] >= 0} {
                        error "liberty: garbled arguments of $name (...)"
                    }
                    lappend arguments [unquote $token]
                    set expect comma
                }
                set token [lindex $tokens [incr position]]
                if {$token eq ";"} {
                    incr position
                    lappend statements [list complex $name $arguments {}]
                } elseif {$token eq "\{"} {
                    incr position
                    set body [parse_body $tokens position 1]
                    if {[lindex $tokens $position] ne "\}"} {
                        error "liberty: group $name ($arguments) is not closed"
                    }
                    incr position
                    lappend statements [list group $name $arguments $body]
                } else {
                    error "liberty: $name (...) is followed by '$token'"
                }
            }
            default {
                error "liberty: '$name' is followed by '$next'"
            }
        }
    }
    return $statements
}

proc liberty::read_file {path} {
    if {![file readable $path]} {
        error "liberty: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {parse $text} statements]} {
        error "$path: $statements"
    }
    return $statements
}

# ------------------------------------------------------------------ queries
proc liberty::groups {statements kind {argument *}} {
    set found {}
    foreach statement $statements {
        lassign $statement type name arguments
        if {$type eq "group" && $name eq $kind
                && [string match $argument [lindex $arguments 0]]} {
            lappend found $statement
        }
    }
    return $found
}

proc liberty::group {statements kind {argument *}} {
    set found [groups $statements $kind $argument]
    if {[llength $found] != 1} {
        error "liberty: expected one $kind ($argument), found [llength $found]"
    }
    return [lindex $found 0]
}

proc liberty::body {statement} {
    return [lindex $statement 3]
}

# Value of a simple attribute, or of a complex one's argument list.
proc liberty::attribute {statements name {default "\0"}} {
    foreach statement $statements {
        lassign $statement type key arguments
        if {$key eq $name && $type in {attr complex}} {
            return $arguments
        }
    }
    if {$default ne "\0"} {
        return $default
    }
    error "liberty: no attribute $name"
}

proc liberty::number {text what} {
    set text [string trim $text]
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "liberty: $what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc liberty::vector {text what} {
    set values {}
    foreach item [split $text ,] {
        lappend values [number $item $what]
    }
    return $values
}

# A table group as a dict: template, index_1, index_2 and values, the
# last a list of rows of numbers.
proc liberty::table {statement} {
    lassign $statement type name arguments body
    set what "$name ([lindex $arguments 0])"
    set table [dict create template [lindex $arguments 0]]
    foreach key {index_1 index_2} {
        set index [attribute $body $key {}]
        if {[llength $index] > 1} {
            error "liberty: $what: $key has [llength $index] strings"
        }
        if {[llength $index]} {
            dict set table $key [vector [lindex $index 0] "$what $key"]
        }
    }
    set rows {}
    foreach row [attribute $body values] {
        lappend rows [vector $row "$what values"]
    }
    dict set table values $rows
    check_table $table $what
    return $table
}

proc liberty::check_table {table what} {
    set rows [dict get $table values]
    if {![llength $rows]} {
        error "liberty: $what has no values"
    }
    set columns [llength [lindex $rows 0]]
    if {[dict exists $table index_2]} {
        set want_rows [llength [dict get $table index_1]]
        set columns [llength [dict get $table index_2]]
    } elseif {[dict exists $table index_1]} {
        set want_rows 1
        set columns [llength [dict get $table index_1]]
    } else {
        set want_rows 1
        set columns 1
    }
    if {[llength $rows] != $want_rows} {
        error "liberty: $what has [llength $rows] rows, not $want_rows"
    }
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "liberty: $what has a row of [llength $row] values, not $columns"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]
                    || abs($value) > 1e30} {
                error "liberty: $what holds '$value', which is not a number"
            }
        }
    }
}

# ------------------------------------------------------------------ writer
proc liberty::format_number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]
            || abs($value) > 1e30} {
        error "liberty: $what is '$value', not a number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::format_vector {values what} {
    set items {}
    foreach value $values {
        lappend items [format_number $value $what]
    }
    return [join $items ", "]
}

proc liberty::emit {textVar depth line} {
    upvar 1 $textVar text
    append text [string repeat "  " $depth] $line \n
}

# Attribute list items are {name value form}: form is number, string
# (quoted), bare or complex (value is the argument list).
proc liberty::emit_attributes {textVar depth attributes what} {
    upvar 1 $textVar text
    foreach item $attributes {
        lassign $item name value form
        switch -- $form {
            number  { emit text $depth "$name : [format_number $value "$what $name"];" }
            string  { emit text $depth "$name : \"$value\";" }
            bare    { emit text $depth "$name : $value;" }
            complex { emit text $depth "$name ([join $value ,]);" }
            default { error "liberty: $what $name has unknown form '$form'" }
        }
    }
}

proc liberty::emit_table {textVar depth kind table what} {
    upvar 1 $textVar text
    set what "$what $kind"
    foreach key {template values} {
        if {![dict exists $table $key]} {
            error "liberty: $what has no $key"
        }
    }
    check_table $table $what
    emit text $depth "$kind ([dict get $table template]) \{"
    foreach key {index_1 index_2} {
        if {[dict exists $table $key]} {
            emit text [expr {$depth + 1}] \
                "$key (\"[format_vector [dict get $table $key] "$what $key"]\");"
        }
    }
    set rows [dict get $table values]
    emit text [expr {$depth + 1}] "values ( \\"
    set count 0
    foreach row $rows {
        set end [expr {[incr count] < [llength $rows] ? ", \\" : " \\"}]
        emit text [expr {$depth + 2}] "\"[format_vector $row "$what values"]\"$end"
    }
    emit text [expr {$depth + 1}] ");"
    emit text $depth "\}"
}

proc liberty::emit_template {textVar template} {
    upvar 1 $textVar text
    dict with template {
        emit text 1 "$kind ($name) \{"
        set number 0
        foreach variable $variables {
            emit text 2 "variable_[incr number] : $variable;"
        }
        set number 0
        foreach index $indices {
            emit text 2 "index_[incr number] (\"[format_vector $index "template $name"]\");"
        }
        emit text 1 "\}"
    }
}

proc liberty::emit_pin {textVar pin cell} {
    upvar 1 $textVar text
    set name [dict get $pin name]
    set what "$cell pin $name"
    emit text 2 "pin ($name) \{"
    emit_attributes text 3 [dict get $pin attributes] $what
    foreach timing [dict_or_empty $pin timing] {
        emit text 3 "timing () \{"
        emit_attributes text 4 [dict get $timing attributes] "$what timing"
        foreach kind {cell_rise rise_transition cell_fall fall_transition
                      rise_constraint fall_constraint} {
            if {[dict exists $timing $kind]} {
                emit_table text 4 $kind [dict get $timing $kind] "$what timing"
            }
        }
        emit text 3 "\}"
    }
    foreach power [dict_or_empty $pin internal_power] {
        emit text 3 "internal_power () \{"
        emit_attributes text 4 [dict_or_empty $power attributes] "$what internal_power"
        foreach kind {rise_power fall_power} {
            if {![dict exists $power $kind]} {
                error "liberty: $what internal_power has no $kind"
            }
            emit_table text 4 $kind [dict get $power $kind] "$what internal_power"
        }
        emit text 3 "\}"
    }
    emit text 2 "\}"
}

proc liberty::dict_or_empty {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return {}
}

# Library dict: name, generator, attributes, operating (name process
# temperature voltage), templates and cells. A cell dict: name, area,
# leakage (list of {when value}), ff {IQ IQN clocked_on next_state},
# pins (list of pin dicts).
proc liberty::format_library {library} {
    set text ""
    set name [dict get $library name]
    emit text 0 "/* Generated by [dict get $library generator] */"
    emit text 0 "library ($name) \{"
    emit_attributes text 1 [dict get $library attributes] "library $name"

    set operating [dict get $library operating]
    emit text 1 "operating_conditions ([dict get $operating name]) \{"
    foreach key {process temperature voltage} {
        emit text 2 "$key : [format_number [dict get $operating $key] "operating $key"];"
    }
    emit text 1 "\}"
    emit text 1 "default_operating_conditions : [dict get $operating name];"
    foreach template [dict get $library templates] {
        emit_template text $template
    }

    foreach cell [dict get $library cells] {
        set cell_name [dict get $cell name]
        emit text 1 "cell ($cell_name) \{"
        set area [dict get $cell area]
        if {![string is double -strict $area] || $area <= 0} {
            error "liberty: $cell_name area is '$area'"
        }
        emit text 2 "area : [format_number $area "$cell_name area"];"
        set states [dict get $cell leakage]
        if {![llength $states]} {
            error "liberty: $cell_name has no leakage states"
        }
        set total 0.0
        foreach state $states {
            lassign $state when value
            set total [expr {$total + [format_number $value "$cell_name leakage $when"]}]
        }
        emit text 2 "cell_leakage_power : [format_number [expr {$total / [llength $states]}] \
            "$cell_name cell_leakage_power"];"
        foreach state $states {
            lassign $state when value
            emit text 2 "leakage_power () \{"
            emit text 3 "value : [format_number $value "$cell_name leakage $when"];"
            emit text 3 "when : \"$when\";"
            emit text 2 "\}"
        }
        if {[dict exists $cell ff]} {
            set ff [dict get $cell ff]
            emit text 2 "ff ([dict get $ff state],[dict get $ff inverse]) \{"
            emit text 3 "clocked_on : \"[dict get $ff clocked_on]\";"
            emit text 3 "next_state : \"[dict get $ff next_state]\";"
            emit text 2 "\}"
        }
        foreach pin [dict get $cell pins] {
            emit_pin text $pin $cell_name
        }
        emit text 1 "\}"
    }
    emit text 0 "\}"
    return $text
}

# Written whole to a temporary name and renamed, so a failure leaves
# any earlier file in place.
proc liberty::write_file {path library} {
    set text [format_library $library]
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set handle [open $temporary w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}
