# ==============================================================================
# power.tcl  Power of the routed sar_logic from a simulated burst
# ==============================================================================
# Run by flow.tcl as: openroad -no_init -no_splash -exit -threads 1 flow/power.tcl
# with these set in the environment:
#   POWER_RESULTS    the flow's results folder (6_final.odb, .sdc and .spef)
#   POWER_LIBERTY    the Liberty file of the corner
#   POWER_PERIOD_NS  the bit clock period of the burst
#   POWER_VCD        the activity of the burst, from flow/activity_tb.sv

foreach name {RESULTS LIBERTY PERIOD_NS VCD} {
    if {![info exists ::env(POWER_$name)] || $::env(POWER_$name) eq ""} {
        error "POWER_$name is not set"
    }
}
set results $::env(POWER_RESULTS)

read_db      [file join $results 6_final.odb]
read_liberty $::env(POWER_LIBERTY)
read_sdc     [file join $results 6_final.sdc]
read_spef    [file join $results 6_final.spef]

# The flow's clock is the fast bit clock. The burst's own period replaces it,
# and read_vcd warns if the activity file's clock differs from it.
create_clock -name CLK -period $::env(POWER_PERIOD_NS) [get_ports CLK]

read_vcd -scope activity_tb/dut $::env(POWER_VCD)
report_activity_annotation
report_power -digits 4
