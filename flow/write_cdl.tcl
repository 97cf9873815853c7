set platform [file join $::env(FLOW_HOME) platforms sky130hd]
read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
read_verilog $::env(FLOW_NETLIST)
link_design tatsu_selftest
set block [ord::get_db_block]

# bus brackets and escapes dropped, so that ngspice reads every name as
# written (HLEN[1] becomes HLEN1)
proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} [string map {\\ {} [ {} ] {}} $name] _ name
    return $name
}

proc rename_all {objects what} {
    set seen [dict create]
    foreach object $objects {
        set name [spice_name [$object getName]]
        if {[dict exists $seen $name]} {
            error "$what [$object getName] and [dict get $seen $name] both become $name"
        }
        dict set seen $name [$object getName]
        $object rename $name
    }
}

rename_all [$block getBTerms] port
rename_all [$block getNets] net
rename_all [$block getInsts] instance

# a constant left without a tie cell would be a net with no driver
foreach net [$block getNets] {
    set driven [expr {[llength [$net getBTerms]] > 0 && [[lindex [$net getBTerms] 0] getIoType] eq "INPUT"}]
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            set driven 1
        }
    }
    if {!$driven} {
        error "net [$net getName] has no driver"
    }
}

add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

write_cdl -masters $::env(FLOW_KIT_SPICE) $::env(FLOW_CDL)
