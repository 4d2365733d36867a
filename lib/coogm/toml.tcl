package provide coogm::toml 0.1

# refuse dates, dotted keys and multi-line strings, which no sign-off file uses
namespace eval coogm::toml {
    variable text
    variable position
    variable source
}

proc coogm::toml::read_file {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set content [read $channel]
    close $channel
    return [parse $content $path]
}

proc coogm::toml::parse {content {name input}} {
    variable text $content
    variable position 0
    variable source $name

    set document [dict create]
    set path {}
    set arrays [dict create]

    while {1} {
        skip_blank_lines
        if {$position >= [string length $text]} {
            break
        }
        if {[string range $text $position [expr {$position + 1}]] eq "\[\["} {
            incr position 2
            set path [header_keys "\]\]"]
            if {[has_path $document $path] && ![dict exists $arrays $path]} {
                fail "\[\[[join $path .]\]\] names a key that is not an array of tables"
            }
            dict lappend arrays $path {}
            set document [append_table $document $path]
            set path [list {*}$path #[expr {[llength [get_path $document $path]] - 1}]]
        } elseif {[string index $text $position] eq "\["} {
            incr position
            set path [header_keys "\]"]
            if {[has_path $document $path]} {
                fail "table \[[join $path .]\] is defined twice"
            }
            set document [set_path $document $path [dict create]]
        } else {
            set key [key]
            skip_spaces
            expect =
            skip_spaces
            set value [value]
            set full [list {*}$path $key]
            if {[has_path $document $full]} {
                fail "key [join [plain $full] .] is defined twice"
            }
            set document [set_path $document $full $value]
        }
        end_of_line
    }
    return $document
}

# step over blanks, comments and line ends, between statements and inside arrays
proc coogm::toml::skip_blank_lines {} {
    variable text
    variable position
    while {$position < [string length $text]} {
        set character [string index $text $position]
        if {$character in {" " "\t" "\n" "\r"}} {
            incr position
        } elseif {$character eq "#"} {
            skip_comment
        } else {
            break
        }
    }
}

proc coogm::toml::skip_comment {} {
    variable text
    variable position
    set end [string first "\n" $text $position]
    set position [expr {$end < 0 ? [string length $text] : $end}]
}

proc coogm::toml::skip_spaces {} {
    variable text
    variable position
    while {[string index $text $position] in {" " "\t"}} {
        incr position
    }
}

proc coogm::toml::end_of_line {} {
    variable text
    variable position
    skip_spaces
    set character [string index $text $position]
    if {$character eq "#"} {
        skip_comment
        set character [string index $text $position]
    }
    if {$character eq "\r"} {
        incr position
        set character [string index $text $position]
    }
    if {$character eq "\n"} {
        incr position
    } elseif {$position < [string length $text]} {
        fail "unexpected '[string range $text $position [expr {$position + 9}]]' after a value"
    }
}

proc coogm::toml::expect {character} {
    variable text
    variable position
    if {[string index $text $position] ne $character} {
        fail "expected '$character'"
    }
    incr position
}

proc coogm::toml::header_keys {closing} {
    variable text
    variable position
    skip_spaces
    set keys [list [key]]
    skip_spaces
    while {[string index $text $position] eq "."} {
        incr position
        skip_spaces
        lappend keys [key]
        skip_spaces
    }
    if {[string range $text $position [expr {$position + [string length $closing] - 1}]] ne $closing} {
        fail "table header does not end in $closing"
    }
    incr position [string length $closing]
    return $keys
}

proc coogm::toml::key {} {
    variable text
    variable position
    set character [string index $text $position]
    if {$character eq "\""} {
        return [basic_string]
    }
    if {$character eq "'"} {
        return [literal_string]
    }
    if {![regexp -start $position -- {\A[A-Za-z0-9_-]+} $text key]} {
        fail "expected a key"
    }
    incr position [string length $key]
    return $key
}

proc coogm::toml::value {} {
    variable text
    variable position
    set character [string index $text $position]
    switch -- $character {
        "\"" {
            if {[string range $text $position [expr {$position + 2}]] eq "\"\"\""} {
                fail "multi-line strings are not read"
            }
            return [basic_string]
        }
        "'" {
            return [literal_string]
        }
        "\[" {
            return [array_value]
        }
        "\{" {
            return [inline_table]
        }
    }
    if {[regexp -start $position -- {\A(true|false)(?![A-Za-z0-9_])} $text word]} {
        incr position [string length $word]
        return $word
    }
    set number {\A[+-]?(?:(?:0|[1-9][0-9_]*)(?:\.[0-9_]+)?(?:[eE][+-]?[0-9_]+)?|inf|nan)(?=[ \t,\]\}\r\n#]|$)}
    if {[regexp -start $position -- $number $text token]} {
        incr position [string length $token]
        set plain [string map {_ {}} $token]
        if {[string match *inf $plain] || [string match *nan $plain] || ![string is double -strict $plain]} {
            fail "'$token' is not a finite number"
        }
        return $plain
    }
    fail "expected a value"
}

proc coogm::toml::basic_string {} {
    variable text
    variable position
    incr position
    set result ""
    while {1} {
        set character [string index $text $position]
        if {$character eq "" || $character eq "\n"} {
            fail "unterminated string"
        }
        incr position
        if {$character eq "\""} {
            return $result
        }
        if {$character eq "\\"} {
            set escape [string index $text $position]
            incr position
            switch -- $escape {
                "\"" {append result "\""}
                "\\" {append result "\\"}
                n {append result "\n"}
                t {append result "\t"}
                r {append result "\r"}
                default {fail "unknown escape \\$escape"}
            }
            continue
        }
        append result $character
    }
}

proc coogm::toml::literal_string {} {
    variable text
    variable position
    set end [string first ' $text [expr {$position + 1}]]
    set line_end [string first "\n" $text $position]
    if {$end < 0 || ($line_end >= 0 && $line_end < $end)} {
        fail "unterminated string"
    }
    set result [string range $text [expr {$position + 1}] [expr {$end - 1}]]
    set position [expr {$end + 1}]
    return $result
}

proc coogm::toml::array_value {} {
    variable text
    variable position
    incr position
    set items {}
    while {1} {
        skip_blank_lines
        if {[string index $text $position] eq "\]"} {
            incr position
            return $items
        }
        if {$position >= [string length $text]} {
            fail "unterminated array"
        }
        lappend items [value]
        skip_blank_lines
        set character [string index $text $position]
        if {$character eq ","} {
            incr position
        } elseif {$character ne "\]"} {
            fail "expected ',' or '\]' in an array"
        }
    }
}

proc coogm::toml::inline_table {} {
    variable text
    variable position
    incr position
    set table [dict create]
    skip_spaces
    if {[string index $text $position] eq "\}"} {
        incr position
        return $table
    }
    while {1} {
        skip_spaces
        set name [key]
        skip_spaces
        expect =
        skip_spaces
        if {[dict exists $table $name]} {
            fail "key $name is defined twice in an inline table"
        }
        dict set table $name [value]
        skip_spaces
        set character [string index $text $position]
        incr position
        if {$character eq "\}"} {
            return $table
        }
        if {$character ne ","} {
            fail "expected ',' or '\}' in an inline table"
        }
    }
}

# a path step #N selects element N of an array of tables
proc coogm::toml::get_path {document path} {
    set node $document
    foreach step $path {
        if {[string match #* $step]} {
            set node [lindex $node [string range $step 1 end]]
        } elseif {[dict exists $node $step]} {
            set node [dict get $node $step]
        } else {
            return ""
        }
    }
    return $node
}

proc coogm::toml::has_path {document path} {
    set node $document
    foreach step $path {
        if {[string match #* $step]} {
            set node [lindex $node [string range $step 1 end]]
        } elseif {[catch {dict exists $node $step} found] || !$found} {
            return 0
        } else {
            set node [dict get $node $step]
        }
    }
    return 1
}

proc coogm::toml::set_path {document path value} {
    if {[llength $path] == 0} {
        return $value
    }
    set step [lindex $path 0]
    set rest [lrange $path 1 end]
    if {[string match #* $step]} {
        set index [string range $step 1 end]
        return [lreplace $document $index $index [set_path [lindex $document $index] $rest $value]]
    }
    set inner [expr {[dict exists $document $step] ? [dict get $document $step] : [dict create]}]
    dict set document $step [set_path $inner $rest $value]
    return $document
}

proc coogm::toml::append_table {document path} {
    set list [get_path $document $path]
    lappend list [dict create]
    return [set_path $document $path $list]
}

proc coogm::toml::plain {path} {
    return [lsearch -all -inline -not -glob $path #*]
}

proc coogm::toml::fail {message} {
    variable text
    variable position
    variable source
    set line [expr {[regexp -all "\n" [string range $text 0 [expr {$position - 1}]]] + 1}]
    error "$source line $line: $message"
}
