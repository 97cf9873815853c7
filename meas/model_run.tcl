# runs the real-number model in Icarus on one record

proc model_tools {} {
    foreach tool {iverilog vvp} {
        unset -nocomplain ::auto_execs($tool)
        if {[auto_execok $tool] eq ""} {
            error "Icarus Verilog is not installed: no $tool on PATH"
        }
    }
}

# compiles the model and the record testbench for one characterisation file,
# runs it with the given plusargs and checks that it wrote its record
proc model_record {root char_file out_file plusargs {testbench tatsu_record_tb}} {
    model_tools
    if {![file isfile $char_file]} {
        error "no characterisation file $char_file"
    }
    set stem [file rootname [file normalize $out_file]]
    set image $stem.vvp
    set log $stem.log
    file delete -force $image $out_file
    set sources [list [file join $root model tatsu_model.sv] [file join $root model $testbench.sv]]
    if {[catch {exec iverilog -g2012 -o $image \
            "-P$testbench.CHAR_FILE=\"[file normalize $char_file]\"" {*}$sources 2>@1} message]} {
        error "iverilog failed: [string trim $message]"
    }
    set status [catch {exec vvp -n $image +out=[file normalize $out_file] {*}$plusargs > $log 2>@1} message]
    set output [read_text $log]
    foreach line [split $output \n] {
        if {[regexp {ERROR|FATAL|[Ee]rror:} $line]} {
            regsub {^FATAL: \S+:\d+: (?=\S)} [string trim $line] {} line
            error "the model stopped: $line"
        }
    }
    if {$status} {
        error "vvp failed: [string trim $message]"
    }
    if {![file isfile $out_file]} {
        error "the model wrote no record to $out_file"
    }
}
