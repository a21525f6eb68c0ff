# shared by the post scripts of the biquad benches: the sizing's readers of
# printed figures, a failure that stops the script, and the run folder from
# the one argument or SIGNOFF_DIR, with the text of its run.log
source [file join [file dirname [file normalize [info script]]] .. sizing core_bench.tcl]

proc fail {message} {
    global post_name
    puts stderr "$post_name: $message"
    exit 1
}

proc post_folder {} {
    global argv env post_name
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    fail "usage: $post_name.tcl RUN_FOLDER, or SIGNOFF_DIR set"
}

proc post_log {folder} {
    set in [open [file join $folder run.log]]
    set log [read $in]
    close $in
    return $log
}
