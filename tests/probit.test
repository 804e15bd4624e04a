# ==============================================================================
# probit.test  probit fit and counts files of the noise bench
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require compsize

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

set scratch [file join $root build tests probit]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases probit]

# Truth of the drawn and expected counts in V
set true_mu     0.1e-3
set true_sigma  0.5e-3
set decisions   64
set seeds       20

# Nine levels from -2.5 to 2.5 sigma around mu
proc inputs {} {
    global true_mu true_sigma
    set result {}
    for {set k 0} {$k < 9} {incr k} {
        lappend result [expr {$true_mu + $true_sigma * (-2.5 + 0.625 * $k)}]
    }
    return $result
}

proc chance {input} {
    global true_mu true_sigma
    return [::compsize::probit::cumulative [expr {($input - $true_mu) / $true_sigma}]]
}

# Ups that are the expected value, not rounded
proc expected_counts {} {
    global decisions
    lmap input [inputs] {list $input [expr {$decisions * [chance $input]}] $decisions}
}

# Each decision is up when Tcl's seeded rand() falls below Phi.
proc drawn_counts {seed} {
    global decisions
    expr {srand($seed)}
    lmap input [inputs] {
        set ups 0
        for {set k 0} {$k < $decisions} {incr k} {
            if {rand() < [chance $input]} {
                incr ups
            }
        }
        list $input $ups $decisions
    }
}

proc near {actual expected tolerance} {
    return [expr {abs($actual - $expected) <= $tolerance * abs($expected)}]
}

# Runs a script that must fail, and returns every unmet condition: a
# compsize failure, on one line, that holds each of the given phrases as
# whole words
proc refusal {script phrases} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list "no error"]
    }
    set result {}
    if {[dict get $options -errorcode] ne {COMPSIZE FAIL}} {
        lappend result "not a compsize failure: $message"
    }
    if {[string first \n $message] >= 0} {
        lappend result "more than one line: $message"
    }
    set words " [string map {: " " , " " ( " " ) " "} $message] "
    foreach phrase $phrases {
        if {[string first " $phrase " $words] < 0} {
            lappend result "$phrase not named: $message"
        }
    }
    return $result
}

proc counts_file {name text} {
    global scratch
    return [::compsize::write_file [file join $scratch $name] $text]
}

# Fits of the drawn counts, one for each seed from 1
set drawn_fits {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    lappend drawn_fits [::compsize::probit::fit [drawn_counts $seed]]
}

# ------------------------------------------------------------------------------
# Normal distribution
# ------------------------------------------------------------------------------

test probit-1.1 {Phi(0) is 0.5 and Phi(1.96) is 0.9750021049} -body {
    list [::compsize::probit::cumulative 0] \
        [near [::compsize::probit::cumulative 1.96] 0.9750021049 1e-9]
} -result {0.5 1}

test probit-1.2 {Phi(-5) is 2.8665157e-7 and Phi(-8.5) is 9.4795348e-18} -body {
    list [near [::compsize::probit::cumulative -5] 2.8665157e-7 1e-7] \
        [near [::compsize::probit::cumulative -8.5] 9.4795348e-18 1e-7]
} -result {1 1}

test probit-1.3 {log Phi(-30) is -454.3212440 and log Phi(-40), where Phi underflows, is -804.6084420} -body {
    list [::compsize::probit::cumulative -40] \
        [near [::compsize::probit::log_cumulative -30] -454.3212440 1e-9] \
        [near [::compsize::probit::log_cumulative -40] -804.6084420 1e-9]
} -result {0.0 1 1}

test probit-1.4 {Phi(x) and Phi(-x) add to one from 0 to 8 in steps of 1/8} -body {
    set result {}
    for {set k 0} {$k <= 64} {incr k} {
        set x [expr {$k / 8.0}]
        set sum [expr {[::compsize::probit::cumulative $x] + [::compsize::probit::cumulative -$x]}]
        if {abs($sum - 1.0) > 1e-15} {
            lappend result "$x $sum"
        }
    }
    set result
} -result {}

# ------------------------------------------------------------------------------
# Fit of expected counts
# ------------------------------------------------------------------------------

test probit-2.1 {expected counts of 9 levels at 64 decisions give sigma 0.5 mV and mu 0.1 mV to 1e-6} -body {
    set fit [::compsize::probit::fit [expected_counts]]
    list [near [dict get $fit sigma] $true_sigma 1e-6] [near [dict get $fit mu] $true_mu 1e-6] [dict get $fit inner]
} -result {1 1 9}

# With ups at their expected values the observed information at the truth
# is the expected one, which is summed here in mu and sigma.
test probit-2.2 {standard errors of expected counts match the inverse Fisher information to 1e-6} -body {
    set fit [::compsize::probit::fit [expected_counts]]
    lassign {0.0 0.0 0.0} mu_mu mu_sigma sigma_sigma
    foreach input [inputs] {
        set t [expr {($input - $true_mu) / $true_sigma}]
        set p [chance $input]
        set density [expr {exp(-0.5 * $t * $t) / sqrt(2.0 * acos(-1.0))}]
        set weight [expr {$decisions * $density * $density / ($p * (1.0 - $p)) / ($true_sigma * $true_sigma)}]
        set mu_mu       [expr {$mu_mu + $weight}]
        set mu_sigma    [expr {$mu_sigma + $weight * $t}]
        set sigma_sigma [expr {$sigma_sigma + $weight * $t * $t}]
    }
    set determinant [expr {$mu_mu * $sigma_sigma - $mu_sigma * $mu_sigma}]
    list [near [dict get $fit sigma_error] [expr {sqrt($mu_mu / $determinant)}] 1e-6] \
        [near [dict get $fit mu_error] [expr {sqrt($sigma_sigma / $determinant)}] 1e-6]
} -result {1 1}

# ------------------------------------------------------------------------------
# Fit of drawn counts
# ------------------------------------------------------------------------------

test probit-3.1 {20 seeds of 9 levels at 64 decisions with sigma 0.5 mV and mu 0.1 mV each fit sigma within 3 standard errors} -body {
    set result {}
    foreach fit $drawn_fits seed [lsearch -all $drawn_fits *] {
        set error [expr {([dict get $fit sigma] - $true_sigma) / [dict get $fit sigma_error]}]
        if {!(abs($error) <= 3.0)} {
            lappend result [format "seed %d at %.2f standard errors" [expr {$seed + 1}] $error]
        }
    }
    set result
} -result {}

test probit-3.2 {the mean of the 20 standardised sigma errors lies within plus or minus 1} -body {
    set sum 0.0
    foreach fit $drawn_fits {
        set sum [expr {$sum + ([dict get $fit sigma] - $true_sigma) / [dict get $fit sigma_error]}]
    }
    set mean [expr {$sum / [llength $drawn_fits]}]
    expr {abs($mean) <= 1.0 ? "within" : "mean $mean"}
} -result within

test probit-3.3 {20 seeds with mu 0.1 mV each fit mu within 3 standard errors} -body {
    set result {}
    foreach fit $drawn_fits seed [lsearch -all $drawn_fits *] {
        set error [expr {([dict get $fit mu] - $true_mu) / [dict get $fit mu_error]}]
        if {!(abs($error) <= 3.0)} {
            lappend result [format "seed %d at %.2f standard errors" [expr {$seed + 1}] $error]
        }
    }
    set result
} -result {}

# ------------------------------------------------------------------------------
# Limits of the fit
# ------------------------------------------------------------------------------

test probit-4.1 {counts with no ups fail and say that no level is inner} -body {
    refusal {::compsize::probit::fit [lmap input [inputs] {list $input 0 64}]} {{0 of 9}}
} -result {}

test probit-4.2 {counts with only ups fail and say that no level is inner} -body {
    refusal {::compsize::probit::fit [lmap input [inputs] {list $input 64 64}]} {{0 of 9}}
} -result {}

test probit-4.3 {a single level fails} -body {
    refusal {::compsize::probit::fit {{0.1e-3 31 64}}} {{1 of 1}}
} -result {}

test probit-4.4 {two inner levels fail} -body {
    refusal {::compsize::probit::fit {{-1e-3 0 64} {-0.2e-3 20 64} {0.3e-3 40 64} {1.5e-3 64 64}}} {{2 of 4}}
} -result {}

test probit-4.5 {three inner levels pass} -body {
    set fit [::compsize::probit::fit {{-1e-3 0 64} {-0.2e-3 20 64} {0.1e-3 33 64} {0.3e-3 40 64} {1.5e-3 64 64}}]
    list [dict get $fit inner] [expr {[dict get $fit sigma] > 0}] [expr {[dict get $fit sigma_error] > 0}]
} -result {3 1 1}

test probit-4.6 {ups that fall as the input rises fail on the slope} -body {
    refusal {::compsize::probit::fit [lmap level [drawn_counts 1] {lreplace $level 1 1 [expr {64 - [lindex $level 1]}]}]} slope
} -result {}

test probit-4.7 {the fit passes with its own step count as the limit and fails with one less} -setup {
    set limit $::compsize::probit::iterations
} -body {
    set steps [dict get [::compsize::probit::fit [drawn_counts 1]] iterations]
    set ::compsize::probit::iterations $steps
    set inside [dict get [::compsize::probit::fit [drawn_counts 1]] iterations]
    set ::compsize::probit::iterations [expr {$steps - 1}]
    list [expr {$inside == $steps}] [refusal {::compsize::probit::fit [drawn_counts 1]} convergence]
} -cleanup {
    set ::compsize::probit::iterations $limit
} -result {1 {}}

test probit-4.8 {the fit refuses a level with more ups than decisions} -body {
    refusal {::compsize::probit::fit [lreplace [drawn_counts 1] 4 4 {0.1e-3 65 64}]} {{ups 65}}
} -result {}

# ------------------------------------------------------------------------------
# Order of the levels
# ------------------------------------------------------------------------------

test probit-5.1 {the same counts in rising and falling order give the same sigma} -body {
    set counts [drawn_counts 2]
    expr {[dict get [::compsize::probit::fit $counts] sigma] == [dict get [::compsize::probit::fit [lreverse $counts]] sigma]}
} -result 1

# Levels of 30 and 34 ups are equally near 50 %, so either could start the fit.
test probit-5.2 {sigma does not depend on which of two unequal inner levels comes first} -body {
    set first  {{-0.6e-3 4 64} {-0.1e-3 30 64} {0.3e-3 34 64} {0.9e-3 60 64}}
    set second {{-0.6e-3 4 64} {0.3e-3 34 64} {-0.1e-3 30 64} {0.9e-3 60 64}}
    expr {[dict get [::compsize::probit::fit $first] sigma] == [dict get [::compsize::probit::fit $second] sigma]}
} -result 1

# ------------------------------------------------------------------------------
# Counts files
# ------------------------------------------------------------------------------

test probit-6.1 {counts written and read back are the same} -body {
    set counts [drawn_counts 3]
    set path [::compsize::probit::write_counts [file join $scratch written.counts] $counts]
    set result {}
    foreach level $counts back [::compsize::probit::read_counts $path] {
        if {abs([lindex $level 0] - [lindex $back 0]) > 1e-12 || [lrange $level 1 2] ne [lrange $back 1 2]} {
            lappend result "$level read back as $back"
        }
    }
    set result
} -result {}

test probit-6.2 {a garbled counts file fails on one line naming the file and line} -body {
    set path [file join $cases garbled.counts]
    refusal {::compsize::probit::read_counts $path} [list $path {line 9}]
} -result {}

test probit-6.3 {a missing counts file fails} -body {
    set path [file join $scratch missing.counts]
    refusal {::compsize::probit::read_counts $path} [list $path]
} -result {}

test probit-6.4 {a line of two fields fails} -body {
    set path [counts_file two_fields.counts "# counts\n0.1 31 64\n0.2 40\n"]
    refusal {::compsize::probit::read_counts $path} [list $path {line 3} {2 fields}]
} -result {}

test probit-6.5 {a line of four fields fails} -body {
    set path [counts_file four_fields.counts "0.1 31 64\n0.2 40 64 64\n"]
    refusal {::compsize::probit::read_counts $path} [list $path {line 2} {4 fields}]
} -result {}

test probit-6.6 {a field that is not a number fails} -body {
    set path [counts_file word.counts "0.1 31 64\n0.2 forty 64\n"]
    refusal {::compsize::probit::read_counts $path} [list $path {line 2} forty]
} -result {}

test probit-6.7 {a count of 12.5 fails} -body {
    set path [counts_file fraction.counts "0.1 12.5 64\n"]
    refusal {::compsize::probit::read_counts $path} [list $path {line 1} 12.5]
} -result {}

test probit-6.8 {a negative count fails} -body {
    set path [counts_file negative.counts "0.1 -1 64\n"]
    refusal {::compsize::probit::read_counts $path} [list $path {line 1} negative]
} -result {}

test probit-6.9 {65 ups of 64 fail and 64 of 64 pass} -body {
    set above [counts_file above.counts "0.1 65 64\n"]
    set equal [counts_file equal.counts "0.1 64 64\n"]
    list [refusal {::compsize::probit::read_counts $above} [list $above {line 1} {ups 65}]] \
        [::compsize::probit::read_counts $equal]
} -result {{} {{0.0001 64 64}}}

test probit-6.10 {a zero total fails} -body {
    set path [counts_file zero_total.counts "0.1 0 64\n0.2 0 0\n"]
    refusal {::compsize::probit::read_counts $path} [list $path {line 2} zero]
} -result {}

test probit-6.11 {inputs 0.10 and 0.1 mV on two lines fail as one input} -body {
    set path [counts_file duplicate.counts "0.1 30 64\n0.2 40 64\n0.10 31 64\n"]
    refusal {::compsize::probit::read_counts $path} [list $path {line 3} {line 1}]
} -result {}

test probit-6.12 {an empty counts file and one of comments only fail} -body {
    set empty [counts_file empty.counts ""]
    set comments [counts_file comments.counts "# counts of the noise bench\n\n# input_mv ups total\n"]
    list [refusal {::compsize::probit::read_counts $empty} [list $empty]] \
        [refusal {::compsize::probit::read_counts $comments} [list $comments]]
} -result {{} {}}

test probit-6.13 {blank lines and comments are skipped and inputs come back in V} -body {
    set path [counts_file spaced.counts "# counts\n\n  -0.5   3  64\n\n   # a note\n0.25 40 64\n"]
    ::compsize::probit::read_counts $path
} -result {{-0.0005 3 64} {0.00025 40 64}}

test probit-6.14 {a count of 064 reads as sixty-four, not as octal} -body {
    set path [counts_file leading_zero.counts "0.1 031 064\n"]
    ::compsize::probit::read_counts $path
} -result {{0.0001 31 64}}

test probit-6.15 {counts of 12.5 ups are not written} -body {
    set path [file join $scratch unwritten.counts]
    list [refusal {::compsize::probit::write_counts $path {{0.1e-3 12.5 64}}} [list $path 12.5]] [file exists $path]
} -result {{} 0}

cleanupTests
