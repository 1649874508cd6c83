# OpenRCX on three parallel wires between planes on the layers below and above, filled in by varcx
read_lef {{tech_lef}}
read_def {{def}}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {{rules}}
write_spef {{spef}}

# Values in fF, ground per net and coupling per neighbour of the victim v.
# The planes belong to a special net, so what the wires see of them is ground.
set block [ord::get_db_block]
foreach name [list a v b] {
    set net [$block findNet $name]
    puts "rcx $name.ground = [$net getTotalCapacitance]"
}

set victim [$block findNet v]
array set coupling {}
foreach node [$victim getCapNodes] {
    foreach segment [$node getCCSegs] {
        set source [[[$segment getSourceCapNode] getNet] getName]
        set target [[[$segment getTargetCapNode] getNet] getName]
        set other [expr {$source eq "v" ? $target : $source}]
        if {![info exists coupling($other)]} {
            set coupling($other) 0.0
        }
        set coupling($other) [expr {$coupling($other) + [$segment getCapacitance]}]
    }
}
foreach other [lsort [array names coupling]] {
    puts "rcx v.coupling.$other = $coupling($other)"
}
