package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts fit.tcl]

customMatch near {apply {{expected actual} {
    foreach value $expected got $actual {
        lassign $value centre tolerance
        if {abs($got - $centre) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

proc rosenbrock {point} {
    lassign $point x y
    return [expr {100.0 * ($y - $x * $x) ** 2 + (1.0 - $x) ** 2}]
}

proc bowl {point} {
    lassign $point x y
    return [expr {3.0 * ($x + 2.0) ** 2 + ($y - 3.0) ** 2}]
}

test minimum-1 {the curved valley of Rosenbrock ends at 1, 1} -body {
    fit::minimum rosenbrock {-1.2 1.0} {0.1 0.1}
} -match near -result {{1.0 1e-4} {1.0 1e-4}}

test minimum-2 {a minimum at negative x and positive y keeps both signs} -body {
    fit::minimum bowl {0.0 0.0} {0.5 0.5}
} -match near -result {{-2.0 1e-4} {3.0 1e-4}}

test minimum-3 {fewer steps than parameters fail} -body {
    fit::minimum bowl {0.0 0.0} {0.5}
} -returnCodes error -match glob -result {*as many steps*}

test minimum-4 {a cost without a minimum does not converge and fails} -body {
    fit::minimum {apply {{point} {expr {-[lindex $point 0]}}}} {0.0} {1.0} 1e-10 200
} -returnCodes error -match glob -result {*did not converge*}

test minimum-5 {a cost that is no number fails} -body {
    fit::minimum {apply {{point} {return nothing}}} {0.0} {1.0}
} -returnCodes error -match glob -result {*not a number*}

test line-1 {points on y = 2x + 1 give slope 2 and intercept 1} -body {
    fit::line {1 2 3} {3 5 7}
} -match near -result {{2.0 1e-12} {1.0 1e-12}}

test line-2 {a falling line keeps its sign} -body {
    fit::line {3 2 1} {3 5 7}
} -match near -result {{-2.0 1e-12} {9.0 1e-12}}

test line-3 {one point fails} -body {
    fit::line {1} {3}
} -returnCodes error -match glob -result {*two or more*}

test line-4 {a single x fails} -body {
    fit::line {1 1 1} {3 4 5}
} -returnCodes error -match glob -result {*two different x*}

cleanupTests
