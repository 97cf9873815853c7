proc fail {message} {
    puts stderr "[file tail $::argv0]: [string map {\n " "} $message]"
    exit 1
}

# run a script body and turn any error into a one-line failure
proc run_main {body} {
    if {[catch {uplevel #0 $body} message]} {
        fail $message
    }
}

proc run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set and no input file was given"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# plain decimal numbers only, so nan, inf and hex never pass
proc parse_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "not a number: '$text'"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "number out of range: '$text'"
    }
    return $value
}

proc parse_integer {text what} {
    if {![regexp {^[0-9]{1,9}$} $text]} {
        error "$what must be a whole number, not '$text'"
    }
    scan $text %d value
    return $value
}

proc print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
