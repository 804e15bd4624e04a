# ==============================================================================
# probit.tcl  probit fit of the noise bench's decision counts
# ==============================================================================

namespace eval ::compsize::probit {
    # Fit limits
    #   name                value
    variable iterations         100
    variable halvings           60
    variable least_inner        3

    # A Newton step this small against the slope is taken in full and ends
    # the fit. Below it the rise of the log-likelihood drowns in rounding.
    variable tolerance          1e-7

    # Rational approximations of erf and erfc by W. J. Cody, Math. Comp. 23
    # (1969), with the coefficients of his CALERF
    variable near_numerator     {3.16112374387056560e00  1.13864154151050156e02
                                 3.77485237685302021e02  3.20937758913846947e03
                                 1.85777706184603153e-1}
    variable near_denominator   {2.36012909523441209e01  2.44024637934444173e02
                                 1.28261652607737228e03  2.84423683343917062e03}
    variable middle_numerator   {5.64188496988670089e-1  8.88314979438837594e00
                                 6.61191906371416295e01  2.98635138197400131e02
                                 8.81952221241769090e02  1.71204761263407058e03
                                 2.05107837782607147e03  1.23033935479799725e03
                                 2.15311535474403846e-8}
    variable middle_denominator {1.57449261107098347e01  1.17693950891312499e02
                                 5.37181101862009858e02  1.62138957456669019e03
                                 3.29079923573345963e03  4.36261909014324716e03
                                 3.43936767414372164e03  1.23033935480374942e03}
    variable far_numerator      {3.05326634961232344e-1  3.60344899949804439e-1
                                 1.25781726111229246e-1  1.60837851487422766e-2
                                 6.58749161529837803e-4  1.63153871373020978e-2}
    variable far_denominator    {2.56852019228982242e00  1.87295284992346725e00
                                 5.27905102951428412e-1  6.05183413124413191e-2
                                 2.33520497626869185e-3}

    variable root_pi            1.7724538509055160273
    variable root_two           1.4142135623730950488
    variable root_two_pi        2.5066282746310005024
}

# ------------------------------------------------------------------------------
# Normal distribution
# ------------------------------------------------------------------------------

# Cody's rational function of X: the last numerator coefficient leads, and
# the denominator's own leading coefficient is 1
proc ::compsize::probit::rational {numerators denominators x} {
    set numerator [expr {[lindex $numerators end] * $x}]
    set denominator $x
    foreach p [lrange $numerators 0 end-2] q [lrange $denominators 0 end-1] {
        set numerator [expr {($numerator + $p) * $x}]
        set denominator [expr {($denominator + $q) * $x}]
    }
    return [expr {($numerator + [lindex $numerators end-1]) / ($denominator + [lindex $denominators end])}]
}

# erfc(z) as {factor exponent}, the value being factor * exp(-exponent). The
# exponent is kept apart so that log Phi stays finite where Phi underflows.
proc ::compsize::probit::complementary_error {z} {
    variable near_numerator
    variable near_denominator
    variable middle_numerator
    variable middle_denominator
    variable far_numerator
    variable far_denominator
    variable root_pi
    set y [expr {abs(double($z))}]

    # Near zero
    if {$y <= 0.46875} {
        set error [expr {$z * [rational $near_numerator $near_denominator [expr {$y * $y}]]}]
        return [list [expr {1.0 - $error}] 0.0]
    }

    # Middle and far tail
    if {$y <= 4.0} {
        set factor [rational $middle_numerator $middle_denominator $y]
    } else {
        set inverse [expr {1.0 / ($y * $y)}]
        set factor [expr {$inverse * [rational $far_numerator $far_denominator $inverse]}]
        set factor [expr {(1.0 / $root_pi - $factor) / $y}]
    }

    # erfc(-y) is 2 - erfc(y)
    if {$z < 0} {
        return [list [expr {2.0 - $factor * exp(-$y * $y)}] 0.0]
    }
    return [list $factor [expr {$y * $y}]]
}

# Phi(x)
proc ::compsize::probit::cumulative {x} {
    variable root_two
    lassign [complementary_error [expr {-$x / $root_two}]] factor exponent
    return [expr {0.5 * $factor * exp(-$exponent)}]
}

# log Phi(x)
proc ::compsize::probit::log_cumulative {x} {
    variable root_two
    lassign [complementary_error [expr {-$x / $root_two}]] factor exponent
    return [expr {log(0.5 * $factor) - $exponent}]
}

# phi(x) / Phi(x), with the exponents cancelled before they can underflow
proc ::compsize::probit::density_ratio {x} {
    variable root_two
    variable root_two_pi
    lassign [complementary_error [expr {-$x / $root_two}]] factor exponent
    return [expr {2.0 * exp($exponent - 0.5 * $x * $x) / ($root_two_pi * $factor)}]
}

# ------------------------------------------------------------------------------
# Counts files
# ------------------------------------------------------------------------------

# The problem with one level, or an empty string. WHOLE asks for integer
# counts, as a file holds them.
proc ::compsize::probit::level_problem {level whole} {
    if {[llength $level] != 3} {
        return "a level needs an input, ups and a total, not [llength $level] values"
    }
    lassign $level input ups total
    foreach {name value} [list input $input ups $ups total $total] {
        if {![string is double -strict $value]} {
            return "$name $value is not a number"
        }
        if {!(abs($value) < Inf)} {
            return "$name $value is not finite"
        }
    }
    foreach {name value} [list ups $ups total $total] {
        if {$value < 0} {
            return "$name $value is negative"
        }
        if {$whole && ![string is entier -strict $value]} {
            return "$name $value is not a whole count"
        }
    }
    if {$total == 0} {
        return "the total is zero"
    }
    if {$ups > $total} {
        return "ups $ups exceed the total $total"
    }
    return ""
}

proc ::compsize::probit::write_counts {path counts} {
    if {[llength $counts] == 0} {
        ::compsize::fail "$path: no level of counts to write"
    }
    set text "# counts of the noise bench\n"
    append text [format "# %-14s %8s %8s\n" input_mv ups total]
    foreach level $counts {
        set problem [level_problem $level 1]
        if {$problem ne ""} {
            ::compsize::fail "$path: cannot write counts, $problem"
        }
        lassign $level input ups total
        append text [format "%16s %8d %8d\n" [::compsize::fixed [expr {1000.0 * $input}] 6] $ups $total]
    }
    return [::compsize::write_file $path $text]
}

# One field of a counts file as a number. Counts are read by scan, which
# takes 064 as sixty-four where expr would take it as octal.
proc ::compsize::probit::field {where name text} {
    set decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $text]} {
        ::compsize::fail "$where: $name $text is not a number"
    }
    if {$name eq "input"} {
        scan $text %g value
        if {!(abs($value) < Inf)} {
            ::compsize::fail "$where: input $text is not finite"
        }
        return $value
    }
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        ::compsize::fail "$where: $name $text is not a whole count"
    }
    scan $text %lld value
    if {$value < 0} {
        ::compsize::fail "$where: $name $text is negative"
    }
    return $value
}

# Counts of a file as a list of {input_volts ups total}, in file order
proc ::compsize::probit::read_counts {path} {
    if {![file isfile $path]} {
        ::compsize::fail "$path: no counts file"
    }
    set counts {}
    set seen [dict create]
    set number 0
    foreach line [split [::compsize::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            ::compsize::fail "$where: [llength $fields] fields, not the three input_mv ups total"
        }
        set level {}
        foreach name {input ups total} text $fields {
            lappend level [field $where $name $text]
        }
        set problem [level_problem $level 1]
        if {$problem ne ""} {
            ::compsize::fail "$where: $problem"
        }
        lassign $level millivolts ups total
        set input [expr {$millivolts / 1000.0}]
        if {[dict exists $seen $input]} {
            ::compsize::fail "$where: input [lindex $fields 0] mV is also on line [dict get $seen $input]"
        }
        dict set seen $input $number
        lappend counts [list $input $ups $total]
    }
    if {[llength $counts] == 0} {
        ::compsize::fail "$path: no level of counts"
    }
    return $counts
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Log-likelihood of the scaled levels {t ups total} at Phi(a + b t)
proc ::compsize::probit::likelihood {levels a b} {
    set sum 0.0
    foreach level $levels {
        lassign $level t ups total
        set eta [expr {$a + $b * $t}]
        if {$ups > 0} {
            set sum [expr {$sum + $ups * [log_cumulative $eta]}]
        }
        if {$total > $ups} {
            set sum [expr {$sum + ($total - $ups) * [log_cumulative [expr {-$eta}]]}]
        }
    }
    return $sum
}

# Gradient and observed information in a and b, as {gradient_a gradient_b
# information_aa information_ab information_bb}
proc ::compsize::probit::derivatives {levels a b} {
    lassign {0.0 0.0 0.0 0.0 0.0} gradient_a gradient_b information_aa information_ab information_bb
    foreach level $levels {
        lassign $level t ups total
        set eta [expr {$a + $b * $t}]
        set rising [density_ratio $eta]
        set falling [density_ratio [expr {-$eta}]]
        set downs [expr {$total - $ups}]
        set score [expr {$ups * $rising - $downs * $falling}]
        set curvature [expr {$ups * $rising * ($eta + $rising) + $downs * $falling * ($falling - $eta)}]
        set gradient_a     [expr {$gradient_a + $score}]
        set gradient_b     [expr {$gradient_b + $score * $t}]
        set information_aa [expr {$information_aa + $curvature}]
        set information_ab [expr {$information_ab + $curvature * $t}]
        set information_bb [expr {$information_bb + $curvature * $t * $t}]
    }
    return [list $gradient_a $gradient_b $information_aa $information_ab $information_bb]
}

proc ::compsize::probit::finite {args} {
    foreach value $args {
        if {![string is double -strict $value] || !(abs($value) < Inf)} {
            return 0
        }
    }
    return 1
}

# Newton-Raphson from a and b with step halving, as {a b steps}
proc ::compsize::probit::newton {levels a b} {
    variable iterations
    variable halvings
    variable tolerance
    set value [likelihood $levels $a $b]
    if {![finite $value]} {
        ::compsize::fail "probit: the log-likelihood at the start is not finite"
    }
    for {set count 1} {$count <= $iterations} {incr count} {
        set terms [derivatives $levels $a $b]
        if {![finite {*}$terms]} {
            ::compsize::fail "probit: the gradient at step $count is not finite"
        }
        lassign $terms gradient_a gradient_b information_aa information_ab information_bb
        set determinant [expr {$information_aa * $information_bb - $information_ab ** 2}]
        if {!($information_aa > 0 && $determinant > 0)} {
            ::compsize::fail "probit: the information at step $count is singular"
        }
        set step_a [expr {($information_bb * $gradient_a - $information_ab * $gradient_b) / $determinant}]
        set step_b [expr {($information_aa * $gradient_b - $information_ab * $gradient_a) / $determinant}]
        if {abs($step_a) + abs($step_b) <= $tolerance * (1.0 + abs($b))} {
            return [list [expr {$a + $step_a}] [expr {$b + $step_b}] $count]
        }

        # Halving
        set factor 1.0
        set risen 0
        for {set halving 0} {$halving <= $halvings} {incr halving} {
            set trial_a [expr {$a + $factor * $step_a}]
            set trial_b [expr {$b + $factor * $step_b}]
            set trial [likelihood $levels $trial_a $trial_b]
            if {[finite $trial] && $trial > $value} {
                set risen 1
                break
            }
            set factor [expr {$factor / 2.0}]
        }
        if {!$risen} {
            ::compsize::fail "probit: the log-likelihood did not rise at step $count after $halvings halvings"
        }
        set a $trial_a
        set b $trial_b
        set value $trial
    }
    ::compsize::fail "probit: no convergence within $iterations steps"
}

# Maximum-likelihood fit of P(up | x) = Phi((x - mu) / sigma) to COUNTS, a
# list of {input_volts ups total}. It runs in a + b t, where t is the input
# scaled by the spread of the levels, so that the information is well
# conditioned. Returns mu and sigma in V with their standard errors, the
# Newton steps taken as iterations and the number of inner levels.
proc ::compsize::probit::fit {counts} {
    variable least_inner

    # Levels
    foreach level $counts {
        set problem [level_problem $level 0]
        if {$problem ne ""} {
            ::compsize::fail "probit: $problem"
        }
    }

    # Sorted by input, so that the order of the levels cannot change the result
    set counts [lsort -real -index 0 $counts]

    # Inner levels
    set inner 0
    foreach level $counts {
        lassign $level input ups total
        if {$ups > 0 && $ups < $total} {
            incr inner
        }
    }
    if {$inner < $least_inner} {
        ::compsize::fail "probit: $inner of [llength $counts] levels lie strictly between 0 % and 100 % ups, and the fit needs $least_inner"
    }

    # Scale
    set inputs [lmap level $counts {lindex $level 0}]
    set center [expr {[tcl::mathop::+ {*}$inputs] / double([llength $inputs])}]
    set spread 0.0
    foreach input $inputs {
        set spread [expr {$spread + ($input - $center) ** 2}]
    }
    set scale [expr {sqrt($spread / [llength $inputs])}]
    if {!($scale > 0)} {
        ::compsize::fail "probit: every level has the same input"
    }
    set levels [lmap level $counts {
        lassign $level input ups total
        list [expr {($input - $center) / $scale}] [expr {double($ups)}] [expr {double($total)}]
    }]

    # Start at the level nearest 50 %, the lower input of two as near
    set nearest {}
    foreach level $levels {
        lassign $level t ups total
        set distance [expr {abs($ups / $total - 0.5)}]
        if {$nearest eq "" || $distance < $least_distance} {
            set nearest $t
            set least_distance $distance
        }
    }

    # A value that overflows far out on a tail stops expr with an ARITH
    # error, which is turned into a failure of the fit.
    try {
        lassign [newton $levels [expr {-$nearest}] 1.0] a b count
        if {!($b > 0)} {
            ::compsize::fail "probit: the fitted slope [format %.6g $b] is not positive, so sigma would be negative or infinite"
        }
        lassign [derivatives $levels $a $b] gradient_a gradient_b information_aa information_ab information_bb
        set determinant [expr {$information_aa * $information_bb - $information_ab ** 2}]
        if {![finite $information_aa $information_ab $information_bb $determinant]
                || !($information_aa > 0 && $determinant > 0)} {
            ::compsize::fail "probit: the information at the optimum is singular"
        }

        # Estimates and standard errors
        set variance_a  [expr {$information_bb / $determinant}]
        set variance_b  [expr {$information_aa / $determinant}]
        set covariance  [expr {-$information_ab / $determinant}]
        set mu          [expr {$center - $scale * $a / $b}]
        set sigma       [expr {$scale / $b}]
        set sigma_error [expr {$scale * sqrt($variance_b) / ($b * $b)}]
        set mu_error    [expr {$scale / $b * sqrt($variance_a - 2.0 * $a / $b * $covariance \
            + ($a / $b) ** 2 * $variance_b)}]
    } trap {ARITH} {message} {
        ::compsize::fail "probit: a value of the fit is not finite ($message)"
    }
    if {![finite $mu $sigma $mu_error $sigma_error]} {
        ::compsize::fail "probit: the fitted values are not finite"
    }
    return [dict create mu $mu sigma $sigma mu_error $mu_error sigma_error $sigma_error \
        iterations $count inner $inner]
}
