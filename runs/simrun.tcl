# ----------------------------------------------------------------------
# simrun.tcl    One signoff sim run and its table of rows
# ----------------------------------------------------------------------

# Runs cmd (a signoff sim command whose results go to out); returns {rc seconds output table}, where rc is
# the command's exit status (-1 when it could not run) and table the rows it judged (empty if none).
proc simrun {cmd out} {
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$cmd 2>@1} text opts]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set table {}
    set tpath [file join $out spec table.md]
    if {[file readable $tpath]} {
        set fh [open $tpath r]
        set table [string trim [read $fh]]
        close $fh
    }
    return [list $rc $secs [string trim $text] $table]
}
