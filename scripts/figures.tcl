# ==============================================================================
# figures.tcl  Converter figures from a bench's run folder
# ==============================================================================

source [file join [file dirname [info script]] conversions.tcl]

proc print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {measure folder} {
    lassign [conversions::run_codes $folder] schedule codes bad
    set count [dict get $schedule conversions]

    switch -- $measure {
        staircase {
            set levels [dict get $schedule levels]
            if {[llength $levels] != $count} {
                error "staircase: $count conversions but [llength $levels] levels"
            }
            set figures [conversions::staircase $levels $codes]
            print_figure err_lsb [dict get $figures err_lsb]
            print_figure order_errors [expr {[dict get $figures order_errors] + $bad}]
            print_figure offset_lsb [dict get $figures offset_lsb]
            print_figure gain [dict get $figures gain]
        }
        sine {
            if {$bad > 0} {
                error "sine: $bad conversions without exactly one DONE"
            }
            if {![dict exists $schedule cycles]} {
                error "sine: the schedule names no signal cycles"
            }
            print_figure sndr_db [conversions::sndr $codes [dict get $schedule cycles]]
        }
        wake {
            if {$bad > 0 || $count < 2} {
                error "wake: $bad conversions without exactly one DONE"
            }
            print_figure err_lsb [expr {abs([lindex $codes 0] - [lindex $codes end])}]
            print_figure first_code [lindex $codes 0]
            print_figure settled_code [lindex $codes end]
        }
        crosstalk {
            if {$bad > 0} {
                error "crosstalk: $bad conversions without exactly one DONE"
            }
            set channels [dict get $schedule levels]
            print_figure crosstalk_lsb [conversions::crosstalk $channels $codes]
            print_figure crosstalk_fine_lsb \
                [conversions::crosstalk $channels $codes [dict get $schedule residues]]
            set index 0
            foreach code $codes {
                incr index
                print_figure code_$index $code
            }
        }
        default {
            error "unknown measure '$measure'"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh figures.tcl staircase|sine|wake|crosstalk ?folder?"
        exit 2
    }
    set folder [expr {[llength $argv] == 2 ? [lindex $argv 1] : [pwd]}]
    if {[llength $argv] == 1 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {[catch {main [lindex $argv 0] $folder} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
