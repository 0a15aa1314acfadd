# Pattern arithmetic tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lah

# expand a pattern under a fixed command name
proc expand {pattern nf} {
    return [lah::expand_pattern test $pattern $nf]
}

# repeat patterns over the fingers
test pattern-1.1 {ABBA over 8 fingers repeats four times} -body {
    expand ABBA 8
} -result ABBAABBAABBAABBA

test pattern-1.2 {BAAB over 4 fingers repeats twice} -body {
    expand BAAB 4
} -result BAABBAAB

test pattern-1.3 {ABBA over 6 fingers repeats three times} -body {
    expand ABBA 6
} -result ABBAABBAABBA

test pattern-1.4 {ABBABAAB over 8 fingers repeats twice} -body {
    expand ABBABAAB 8
} -result ABBABAABABBABAAB

test pattern-1.5 {ABBA over 2 fingers is the pattern itself} -body {
    expand ABBA 2
} -result ABBA

test pattern-1.6 {a pair records the expanded row} -setup {
    lah::kit sg13g2
} -body {
    lah::pair p -dev nfet_01v8 -w 1 -l 0.5 -nf 8 -pattern ABBA -dummies 2
    dict get $lah::prims p row
} -cleanup {
    lah::reset
} -result ABBAABBAABBAABBA

# take doubled mean finger indices
test pattern-2.1 {AB puts A at 0 and B at 2} -body {
    lah::centroids AB
} -result {0.0 2.0}

test pattern-2.2 {BA puts A at 2 and B at 0} -body {
    lah::centroids BA
} -result {2.0 0.0}

test pattern-2.3 {ABBA puts both at 3} -body {
    lah::centroids ABBA
} -result {3.0 3.0}

test pattern-2.4 {ABBABAAB puts both at 7} -body {
    lah::centroids ABBABAAB
} -result {7.0 7.0}

# refuse a pattern that does not fill the fingers
test pattern-3.1 {ABBA over 7 fingers fails} -body {
    expand ABBA 7
} -returnCodes error -match glob -result {test: pattern ABBA has 2 fingers of each device, which does not divide -nf 7}

test pattern-3.2 {ABBABAAB over 6 fingers fails} -body {
    expand ABBABAAB 6
} -returnCodes error -match glob -result {*pattern ABBABAAB has 4 fingers*does not divide -nf 6}

# refuse a pattern off centre
test pattern-4.1 {AB fails as off centre} -body {
    expand AB 1
} -returnCodes error -match glob -result {test: pattern AB puts the centroid of A at finger 0 and of B at 1; they must agree}

test pattern-4.2 {BA fails as off centre} -body {
    expand BA 1
} -returnCodes error -match glob -result {test: pattern BA puts the centroid of A at finger 1 and of B at 0; they must agree}

test pattern-4.3 {AB over 4 fingers fails as off centre} -body {
    expand AB 4
} -returnCodes error -match glob -result {*pattern AB puts the centroid of A at finger 0 and of B at 1*}

test pattern-4.4 {ABAB fails as off centre} -body {
    expand ABAB 2
} -returnCodes error -match glob -result {test: pattern ABAB puts the centroid of A at finger 1 and of B at 2; they must agree}

test pattern-4.5 {AABB fails as off centre} -body {
    expand AABB 2
} -returnCodes error -match glob -result {test: pattern AABB puts the centroid of A at finger 0.5 and of B at 2.5; they must agree}

test pattern-4.6 {a pair with pattern BA is refused} -setup {
    lah::kit sky130
} -body {
    lah::pair p -dev nfet_01v8 -w 1 -l 0.5 -nf 2 -pattern BA -dummies 0
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::pair p: pattern BA puts the centroid of A at finger * and of B at *; they must agree}

# refuse unequal counts
test pattern-5.1 {AAB fails as unequal counts} -body {
    expand AAB 2
} -returnCodes error -match glob -result {test: pattern AAB has 2 A and 1 B fingers; a pair needs as many of each}

test pattern-5.2 {ABB fails as unequal counts} -body {
    expand ABB 1
} -returnCodes error -match glob -result {*pattern ABB has 1 A and 2 B fingers*}

# refuse letters other than A and B
test pattern-6.1 {a pattern with another letter fails} -body {
    expand ABCA 2
} -returnCodes error -match glob -result {test: -pattern must hold only A and B, got 'ABCA'}

test pattern-6.2 {a lower-case pattern fails} -body {
    expand abba 2
} -returnCodes error -match glob -result {test: -pattern must hold only A and B, got 'abba'}

test pattern-6.3 {an empty pattern fails} -body {
    expand {} 2
} -returnCodes error -match glob -result {test: -pattern must hold only A and B, got ''}

test pattern-6.4 {a pattern with a dummy finger fails} -body {
    expand ADDA 2
} -returnCodes error -match glob -result {*-pattern must hold only A and B, got 'ADDA'}

test pattern-6.5 {a pair with an empty pattern asks for one} -setup {
    lah::kit sky130
} -body {
    lah::pair p -dev nfet_01v8 -w 1 -l 0.5 -nf 2 -pattern {} -dummies 0
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::pair p: option -pattern is required}

cleanupTests
