# ==============================================================================
# ngspice.tcl  batch ngspice runs and their printed values
# ==============================================================================

namespace eval ::compsize::ngspice {
    # Lines of a log that void its results
    variable errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {Unable to open input file}
        {could not find a valid modelname}
        {^\s*\S+\s*=\s*failed\s*$}
        {measure\s+\S+\s+failed}
        {^\s*\.?meas\w*\s+\w+\s+\S+.*failed!}
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Runs one deck in its own folder with one thread and returns the log. An
# ngspice that is missing, exits non-zero or logs an error ends the step.
proc ::compsize::ngspice::run {deck_text folder name} {
    return [finish [start $deck_text $folder $name]]
}

# Runs decks side by side, at most JOBS at a time, and returns their logs
# in the order given. RUNS holds {deck_text folder name} triples.
proc ::compsize::ngspice::run_all {runs jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::compsize::fail "ngspice: $jobs is no number of runs side by side"
    }
    set waiting $runs
    set running {}
    set logs {}
    try {
        while {[llength $waiting] > 0 || [llength $running] > 0} {
            while {[llength $waiting] > 0 && [llength $running] < $jobs} {
                set waiting [lassign $waiting next]
                lappend running [start {*}$next]
            }
            set running [lassign $running oldest]
            lappend logs [finish $oldest]
        }
    } on error {message options} {
        foreach started $running {
            catch {finish $started}
        }
        return -options $options $message
    }
    return $logs
}

# Starts one deck in its own folder and returns what finish needs
proc ::compsize::ngspice::start {deck_text folder name} {
    if {[auto_execok ngspice] eq ""} {
        ::compsize::fail "ngspice is not on PATH"
    }
    file mkdir $folder
    set deck [file join $folder $name.sp]

    # With the kit's HSPICE compatibility, a multi-finger device is binned by
    # its finger width, as sign-off simulates it. Binned by the total width, a
    # 6 um, 4-finger NMOS at ss and -40 C stops with a negative mobility.
    ::compsize::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set log [file join $folder $name.log]
    ::compsize::write_file $deck $deck_text
    # Without line buffering a message on stderr can land inside a printed number.
    set channel [open [list |env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=[file normalize $folder] \
        stdbuf -oL ngspice -b $deck >$log 2>@1] w]
    return [list $channel $deck $log]
}

# Waits for a started deck, reads its log and fails on any error in it
proc ::compsize::ngspice::finish {started} {
    variable errors
    lassign $started channel deck log
    set status [catch {close $channel} message]
    set text [::compsize::read_file $log]
    if {$status != 0 && ![regexp {child process exited abnormally} $message] && $message ne ""} {
        ::compsize::fail "ngspice on $deck: [lindex [split $message \n] 0]"
    }
    foreach line [split $text \n] {
        foreach pattern $errors {
            if {[regexp $pattern $line]} {
                ::compsize::fail "ngspice on $deck: [string trim $line] (see $log)"
            }
        }
    }
    if {$status != 0} {
        ::compsize::fail "ngspice on $deck exited with an error (see $log)"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# Returns a dict of the lines 'name = number' in a log, the last value of
# each name winning. A name that is printed without a number is an error.
proc ::compsize::ngspice::values {text} {
    set result [dict create]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)(\s+(from|at|targ|trig)=.*)?\s*$} $line -> name value]} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            ::compsize::fail "ngspice printed $name = $value, which is not a number"
        }
        dict set result [string tolower $name] [expr {double($value)}]
    }
    return $result
}

# The value of one name, which must have been printed
proc ::compsize::ngspice::value {values name where} {
    set key [string tolower $name]
    if {![dict exists $values $key]} {
        ::compsize::fail "$where: ngspice printed no value for $name"
    }
    return [dict get $values $key]
}

# Model library lines of one corner. The section must exist in the library.
proc ::compsize::ngspice::models {kit corner {mismatch 0}} {
    set entry [dict get [dict get $kit corners] $corner]
    set section [dict get $entry [expr {$mismatch ? "mismatch" : "section"}]]
    return ".lib [dict get $kit model_library] $section"
}

# Model lines of one corner with the library section written out as the
# files it includes. ngspice spends about 6 s on a .lib line of the kit's
# combined library and a fraction of a second on the same files included.
proc ::compsize::ngspice::section_lines {kit corner {mismatch 0}} {
    set entry [dict get [dict get $kit corners] $corner]
    return [expand_section [dict get $kit model_library] [dict get $entry [expr {$mismatch ? "mismatch" : "section"}]]]
}

proc ::compsize::ngspice::expand_section {library name {depth 0}} {
    if {$depth > 8} {
        ::compsize::fail "$library: section $name nests too deep"
    }
    set text [::compsize::read_file $library]
    if {![regexp -line -indices "^\\.lib\\s+$name\\s*\$" $text found]} {
        ::compsize::fail "$library: no section $name"
    }
    set rest [string range $text [lindex $found 1]+1 end]
    if {![regexp -line -indices {^\.endl} $rest end]} {
        ::compsize::fail "$library: section $name has no .endl"
    }
    set folder [file dirname $library]
    set lines {}
    foreach line [split [string range $rest 0 [lindex $end 0]-1] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .lib {
                lappend lines {*}[expand_section [file join $folder [string trim [lindex $words 1] {"'}]] [lindex $words 2] [expr {$depth + 1}]]
            }
            .include - .inc {
                lappend lines ".include [file join $folder [string trim [lindex $words 1] {"'}]]"
            }
            default {
                if {[string index [lindex $words 0] 0] eq "."} {
                    lappend lines [string trim $line]
                }
            }
        }
    }
    return $lines
}
