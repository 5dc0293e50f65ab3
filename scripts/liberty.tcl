# ------------------------------------------------------------------
# liberty.tcl   Liberty reader and writer for mavote
# ------------------------------------------------------------------
# A parsed statement is a list {kind name args body line}. kind is attr
# (args holds the value), complex (args holds the list of arguments)
# or group (args as complex, body holds the statements inside). line
# is where the statement begins. Quoted strings are stored without
# their quotes.

namespace eval liberty {
    variable token_pattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {"[^"]*"}
        {\\\n}
        {[(){}:;,]}
        {(?:[A-Za-z0-9_.+\-!&|*^'$\[\]<>=~@]|/(?!\*))+}
        {\S}
    } |]
    variable punctuation {( ) \{ \} : ; ,}
}

# ------------------------------------------------------------------ reader
# Tokens as {text line}. Strings keep their quotes, so a quoted "(" is
# never taken for punctuation.
proc liberty::tokens {text} {
    variable token_pattern
    set tokens {}
    set line 1
    set last 0
    foreach span [regexp -all -inline -indices $token_pattern $text] {
        lassign $span first end
        incr line [regexp -all \n [string range $text $last $first-1]]
        set last $first
        set token [string range $text $first $end]
        switch -glob -- $token {
            {/\**} - {\\?*} {
                continue
            }
            {"} {
                error "line $line: string is not closed"
            }
            {\\} {
                error "line $line: backslash is not at a line end"
            }
            {"*} {
                set token [string map {\\\n " "} $token]
                if {[string first \n $token] >= 0} {
                    error "line $line: string is not closed on its line"
                }
            }
            / {
                if {[string index $text $end+1] eq "*"} {
                    error "line $line: comment is not closed"
                }
            }
            ? {
                if {![regexp {[(){}:;,A-Za-z0-9_.+\-!&|*^'$\[\]<>=~@]} $token]} {
                    error "line $line: unreadable character '$token'"
                }
            }
        }
        lappend tokens [list $token $line]
    }
    return $tokens
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Statements of the text. Errors name the source, when given, and the
# line.
proc liberty::parse {text {source ""}} {
    if {[catch {parse_tokens [tokens $text]} statements]} {
        error "liberty: [expr {$source eq "" ? "" : "$source: "}]$statements"
    }
    return $statements
}

proc liberty::parse_tokens {tokens} {
    set position 0
    set statements [parse_body $tokens position]
    if {$position < [llength $tokens]} {
        error "line [lindex $tokens $position 1]: '\}' without a group"
    }
    if {![llength $statements]} {
        error "holds no statements"
    }
    return $statements
}

proc liberty::parse_body {tokens positionVar} {
    upvar 1 $positionVar position
    variable punctuation
    set statements {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] name line
        if {$name eq "\}"} {
            return $statements
        }
        if {$name in $punctuation || [string index $name 0] eq "\""} {
            error "line $line: expected a name, found '$name'"
        }
        set next [lindex $tokens [incr position] 0]
        switch -- $next {
            : {
                set value [lindex $tokens [incr position] 0]
                if {$value eq "" || $value in $punctuation} {
                    error "line $line: attribute $name has no value"
                }
                if {[lindex $tokens [incr position] 0] ne ";"} {
                    error "line $line: attribute $name does not end in ';'"
                }
                incr position
                lappend statements [list attr $name [unquote $value] {} $line]
            }
            ( {
                set arguments [parse_arguments $tokens position $name $line]
                set token [lindex $tokens $position 0]
                if {$token eq ";"} {
                    incr position
                    lappend statements [list complex $name $arguments {} $line]
                } elseif {$token eq "\{"} {
                    incr position
                    set body [parse_body $tokens position]
                    if {[lindex $tokens $position 0] ne "\}"} {
                        error "line $line: group $name ([join $arguments ,]) is not closed"
                    }
                    incr position
                    lappend statements [list group $name $arguments $body $line]
                } else {
                    error "line $line: $name (...) is not followed by ';' or '\{'"
                }
            }
            "" {
                error "line $line: file ends after '$name'"
            }
            default {
                error "line $line: '$name' is followed by '$next'"
            }
        }
    }
    return $statements
}

# Arguments of name ( ... ), leaving position after the ')'
proc liberty::parse_arguments {tokens positionVar name line} {
    upvar 1 $positionVar position
    variable punctuation
    set arguments {}
    set expect value
    while 1 {
        set token [lindex $tokens [incr position] 0]
        switch -- $token {
            "" {
                error "line $line: $name (...) is not closed"
            }
            ) {
                if {$expect eq "value" && [llength $arguments]} {
                    error "line $line: $name (...) ends in ','"
                }
                incr position
                return $arguments
            }
            , {
                if {$expect ne "comma"} {
                    error "line $line: empty argument in $name (...)"
                }
                set expect value
            }
            default {
                if {$token in $punctuation} {
                    error "line $line: '$token' inside $name (...)"
                }
                if {$expect ne "value"} {
                    error "line $line: arguments of $name (...) lack a ','"
                }
                lappend arguments [unquote $token]
                set expect comma
            }
        }
    }
}

proc liberty::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "liberty: $path: cannot read the file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse $text $path]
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

# The one group of a kind. what, when given, names the holder in the
# error.
proc liberty::group {statements kind {argument *} {what ""}} {
    set found [groups $statements $kind $argument]
    if {[llength $found] != 1} {
        set name [expr {$argument eq "*" ? $kind : "$kind ($argument)"}]
        set count [expr {[llength $found] ? "[llength $found] $name groups" : "no $name"}]
        error "liberty: [expr {$what eq "" ? "" : "$what has "}]$count"
    }
    return [lindex $found 0]
}

proc liberty::body {statement} {
    return [lindex $statement 3]
}

# Values of every simple or complex attribute of the name, the value of
# a complex one being its argument list
proc liberty::attributes {statements name} {
    set found {}
    foreach statement $statements {
        lassign $statement type key arguments
        if {$key eq $name && $type in {attr complex}} {
            lappend found $arguments
        }
    }
    return $found
}

proc liberty::attribute {statements name {default "\0"}} {
    set found [attributes $statements $name]
    if {[llength $found]} {
        return [lindex $found 0]
    }
    if {$default ne "\0"} {
        return $default
    }
    error "liberty: no attribute $name"
}

# Value of an attribute that must be given exactly once
proc liberty::single_attribute {statements name what} {
    set found [attributes $statements $name]
    if {![llength $found]} {
        error "liberty: $what has no $name"
    }
    if {[llength $found] > 1} {
        error "liberty: $what has [llength $found] $name attributes"
    }
    return [lindex $found 0]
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
# last a list of rows of numbers. With the library body given, an index
# the table lacks is taken from its template.
proc liberty::table {statement {library {}} {what ""}} {
    lassign $statement type name arguments body
    set template [lindex $arguments 0]
    if {$what eq ""} {
        set what "$name ($template)"
    }
    set table [dict create template $template]
    set kind [expr {[string match *power $name] ? "power_lut_template" : "lu_table_template"}]
    set pattern [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $template]
    foreach key {index_1 index_2} {
        set holder $body
        set where $what
        if {![llength [attributes $body $key]] && [llength $library]} {
            set found [groups $library $kind $pattern]
            if {[llength $found] > 1} {
                error "liberty: $what: template $template is defined [llength $found] times"
            }
            set holder [body [lindex $found 0]]
            set where "$what template $template"
        }
        if {![llength [attributes $holder $key]]} {
            continue
        }
        set strings [single_attribute $holder $key $where]
        if {[llength $strings] != 1} {
            error "liberty: $where: $key has [llength $strings] strings, not 1"
        }
        set index [vector [lindex $strings 0] "$where $key"]
        if {[lindex $index 0] != [tcl::mathfunc::min {*}$index]} {
            error "liberty: $where: $key does not start at its smallest value"
        }
        dict set table $key $index
    }
    set rows {}
    foreach row [single_attribute $body values $what] {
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
    if {[dict exists $table index_2] && ![dict exists $table index_1]} {
        error "liberty: $what has index_2 but no index_1"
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
