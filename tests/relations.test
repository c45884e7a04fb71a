source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $here cases]
set pi 3.141592653589793

# Round values, so that a1 = a2 = 2 and every step below can be done by hand
set point {
    gm1 1e-3 gm2 5e-3 gm3 4e-3 gm5 4e-3 gm7 3e-3 gmb2 1e-3
    gds1 0.1e-3 gds2 0.5e-3 gds3 0.5e-3 gds5 0.5e-3 gds6 1.5e-3 gds7 0.5e-3 gds8 1e-3
    rds4 1000 cgs3 20e-15 cin3 300e-15 cl 30e-15
    boltzmann 1.380649e-23 temp 300 gamma 0.8 f1 1e8 f2 5e9
}

proc value {text {values {}}} {
    dict with values {}
    return [expr [::diopter::relations::toTcl $text]]
}

proc with {changes} {
    return [dict merge $::point $changes]
}

proc pair {} {
    return [::diopter::relations::parseFile "a1 = gm5 / (gds5 + gds6)\na2 = gm7 / (gds7 + gds8)\n" pair]
}

proc stubPath {script} {
    set folder [makeDirectory stub-[file rootname [file tail $script]]]
    file copy -force $script [file join $folder maxima]
    return $folder
}

# relations at one point, by hand
test relations-1 {a1 and a2 are gm over the summed gds} {
    list [near [::diopter::relations::evaluate a1 $point] [expr {4e-3 / (0.5e-3 + 1.5e-3)}] 1e-12] \
        [near [::diopter::relations::evaluate a2 $point] [expr {3e-3 / (0.5e-3 + 1e-3)}] 1e-12]
} {1 1}

# The feedback path gives gm1 a1 a2 + gds1 = 4.1 mS, the common-gate path
# gm2 (1 + a1) + gmb2 + gds2 = 16.5 mS, and the output 5 mS with gds2 and
# 4.5 mS without, so the common denominator is 5 * 4.1 + 4.5 * 16.5 = 94.75 uS^2.
test relations-2 {rin3 at s = 0} {
    near [::diopter::relations::evaluate rin3 $point] [expr {5e-3 / 94.75e-6}] 1e-12
} 1

test relations-3 {zt at s = 0} {
    near [::diopter::relations::evaluate zt $point] [expr {16.5e-3 / 94.75e-6}] 1e-12
} 1

test relations-4 {f3db is the input pole} {
    near [::diopter::relations::evaluate f3db $point] [expr {94.75e-6 / (2 * $pi * 300e-15 * 5e-3)}] 1e-12
} 1

test relations-5 {l1 is cgs3 / gm3 times rds4 - 1 / gm3} {
    near [::diopter::relations::evaluate l1 $point] 3.75e-9 1e-12
} 1

test relations-6 {omega2 is the band average of omega squared} {
    near [::diopter::relations::evaluate omega2 $point] [expr {4 * $pi ** 2 * (1e16 + 5e17 + 25e18) / 3}] 1e-12
} 1

# Without gds2 the common-gate path is 16 mS and the input conductance 20.1 mS.
test relations-7 {noise sums every device's referred thermal noise} {
    set capacitive [expr {4 * $pi ** 2 * (1e16 + 5e17 + 25e18) / 3 * 300e-15 ** 2}]
    set m1 0.8e-3
    set m7m8 [expr {3.4e-3 * (1e-3 / 1.5e-3) ** 2}]
    set m2 [expr {4e-3 * (4.1e-3 ** 2 + $capacitive) / 16e-3 ** 2}]
    set m3m4 [expr {19.2e-3 * (20.1e-3 ** 2 + $capacitive) / 16e-3 ** 2}]
    set m5m6 [expr {4.7e-3 * (2 / 4e-3) ** 2 * ((0.5e-6 - 12e-6) ** 2 + $capacitive * 5e-3 ** 2) / 16e-3 ** 2}]
    set expected [expr {4 * 1.380649e-23 * 300 * ($m1 + $m7m8 + $m2 + $m3m4 + $m5m6)}]
    near [::diopter::relations::evaluate noise $point] $expected 1e-12
} 1

test relations-8 {the noise of M5 alone shrinks as gm5 grows} {
    set low [::diopter::relations::evaluate noise [with {gm5 4e-3 gds5 0.5e-3 gds6 1.5e-3}]]
    set high [::diopter::relations::evaluate noise [with {gm5 8e-3 gds5 1e-3 gds6 3e-3}]]
    expr {$high < $low}
} 1

# relations file
test relations-9 {names come in dependency order} {
    ::diopter::relations::names
} {a1 a2 rin3 zt f3db l1 omega2 noise}

test relations-10 {a relation used before it is given still comes first} {
    dict get [::diopter::relations::parseFile "b = 2 * a\na = x + 1\n" inline] order
} {a b}

test relations-11 {symbols are the inputs through the relations used} {
    set symbols [::diopter::relations::symbols f3db]
    list [expr {"cin3" in $symbols}] [expr {"gm5" in $symbols}] [expr {"rin3" in $symbols}] [expr {"pi" in $symbols}]
} {1 1 0 0}

test relations-12 {expression gives the text as kept} {
    ::diopter::relations::expression a1
} {gm5 / (gds5 + gds6)}

foreach {number file code} {
    13 relations_garbled.txt SYNTAX
    14 relations_duplicate.txt DUPLICATE
    15 relations_cycle.txt CYCLE
    16 relations_bad_expression.txt SYNTAX
} {
    test relations-$number "$file fails" {
        codeOf {::diopter::relations::read [file join $cases $file]}
    } [list DIOPTER RELATION $code]
}

test relations-17 {a missing relations file fails} {
    codeOf {::diopter::relations::read [file join $cases relations_none.txt]}
} {DIOPTER RELATION FILE}

test relations-18 {a file with comments only fails} {
    codeOf {::diopter::relations::parseFile "# nothing\n\n" inline}
} {DIOPTER RELATION SYNTAX}

test relations-19 {a relation that uses itself fails} {
    codeOf {::diopter::relations::parseFile "a = 2 * a\n" inline}
} {DIOPTER RELATION CYCLE}

# translator to Tcl
test relations-20 {1/2 is a half} {
    list [::diopter::relations::toTcl 1/2] [value 1/2]
} {{(1.0 / 2.0)} 0.5}

test relations-21 {powers of doubles} {
    list [value 2.5**2] [value a**0.5 {a 4.0}] [value 2**-1] [value 2**10]
} {6.25 2.0 0.5 1024.0}

test relations-22 {** is right-associative} {
    list [::diopter::relations::toTcl a**b**c] [value 2**3**2] [value (2**3)**2]
} {{pow($a, pow($b, $c))} 512.0 64.0}

test relations-23 {a sign binds looser than ** and tighter than *} {
    list [value -2**2] [value (-2)**2] [value -2*3] [value --3] [value -a {a 2.0}] [value +a {a 2.0}] [value 2*-3]
} {-4.0 4.0 -6.0 3.0 -2.0 2.0 -6.0}

test relations-24 {pi is a double constant} {
    list [::diopter::relations::toTcl pi] [value 2*pi]
} {3.141592653589793 6.283185307179586}

test relations-25 {integer operands become doubles} {
    list [value 7/2] [value 10/4*2] [value 010] [value 12345678901234567890/10] [::diopter::relations::toTcl 007]
} {3.5 5.0 10.0 1.2345678901234568e+18 7.0}

test relations-26 {precedence and left association of + - * /} {
    list [value 2+3*4] [value (2+3)*4] [value 2*3**2] [value 8/2/2] [value 2-3-4] [value 2-3+4] [value 1+2**2*3]
} {14.0 20.0 18.0 2.0 -5.0 3.0 13.0}

test relations-27 {numbers with a fraction or an exponent} {
    list [value 1e-3*2] [value .5+5.] [value 1.5E+2] [::diopter::relations::toTcl 1e-09]
} {0.002 5.5 150.0 1.0e-9}

test relations-28 {sqrt} {
    list [value sqrt(16)] [value sqrt(a)**2 {a 2.25}]
} {4.0 2.25}

# translator to Maxima
test relations-29 {Maxima gets ^, %pi, bare symbols and exact numbers} {
    lmap text {1/2 a**b**c -a**2 pi 2.5 1e-9 1.5e3 0.0 007 gm1*sqrt(x)} {::diopter::relations::toMaxima $text}
} {{(1 / 2)} (a^(b^c)) (-(a^2)) %pi (25/10^1) (1/10^9) (15*10^2) 0 7 {(gm1 * sqrt(x))}}

test relations-30 {Tcl and Maxima agree on each translator case} {
    set texts {1/2 2.5**2 2**3**2 -2**2 --3 2*pi 7/2 10/4*2 010 8/2/2 2-3-4 1+2**2*3 1e-3*2 .5+5. 1.5E+2 sqrt(16) 2**-1}
    set input "display2d : false\$\n"
    foreach text $texts {
        append input "printf(true, \"value ~a~%\", string(float([::diopter::relations::toMaxima $text])))\$\n"
    }
    set folder [makeDirectory translator]
    set file [file join $folder cases.mac]
    set channel [open $file w]
    puts -nonewline $channel $input
    close $channel
    set output [exec [::diopter::relations::maxima] --very-quiet --userdir=$folder \
        --batch-string=batchload(\"$file\")\$ < /dev/null 2> [file join $folder maxima.err]]
    set values [lmap {- number} [regexp -all -inline -line {^value (\S+)$} $output] {set number}]
    set misses {}
    foreach text $texts number $values {
        if {$number eq "" || ![near [value $text] $number 1e-12]} {
            lappend misses $text
        }
    }
    list [llength $values] $misses
} {17 {}}

# garbled expressions
set number 0
foreach text {
    {} {a +} {(a} {a)} {a b} 2x {a ^ b} {a *** b} {a ** * b} {sqrt a} sqrt() log(a)
    {a $ b} 1.2.3 {a, b} pi(2) 1e {do + 1} args*2 {a // b} {* a} {gm1 = 2}
} {
    test relations-31.[incr number] "garbled expression '$text' fails" {
        codeOf {::diopter::relations::toTcl $text}
    } {DIOPTER RELATION SYNTAX}
}

# evaluation
test relations-32 {a missing symbol fails} {
    codeOf {::diopter::relations::evaluate a1 {gm5 1e-3 gds5 1e-4}}
} {DIOPTER RELATION MISSING}

test relations-33 {a value that is not a finite decimal number fails} {
    lmap bad {abc 1.5e-3x NaN Inf {} 0x10 1e999} {codeOf {::diopter::relations::evaluate a1 [with [list gds6 $bad]]}}
} [lrepeat 7 {DIOPTER RELATION VALUE}]

test relations-33.1 {integer and zero-led values are read as decimal doubles} {
    list [::diopter::relations::evaluate a1 {gm5 2 gds5 1 gds6 2}] [::diopter::relations::evaluate a1 {gm5 010 gds5 1 gds6 4}] \
        [::diopter::relations::evaluate a1 {gm5 +4 gds5 1.0 gds6 1}]
} {0.6666666666666666 2.0 2.0}

test relations-34 {a value for a relation fails} {
    codeOf {::diopter::relations::evaluate rin3 [with {a1 3}]}
} {DIOPTER RELATION VALUE}

test relations-35 {an unknown relation fails} {
    codeOf {::diopter::relations::evaluate gain $point}
} {DIOPTER RELATION UNKNOWN}

test relations-36 {a division by zero or a root of a negative fails} {
    set roots [::diopter::relations::parseFile "r = sqrt(x)\n" inline]
    list [codeOf {::diopter::relations::evaluate l1 [with {gm3 0}]}] \
        [codeOf {::diopter::relations::evaluate a1 [with {gds5 -1.5e-3}]}] \
        [codeOf {::diopter::relations::evaluateIn $roots r {x -1}}]
} {{DIOPTER RELATION DOMAIN} {DIOPTER RELATION DOMAIN} {DIOPTER RELATION DOMAIN}}

# result lines
proc canned {file} {
    return [::diopter::relations::results [readText [file join $::cases $file]] {batchload("run.mac")}]
}

test relations-37 {result lines are read} {
    set results [canned relations_output_good.txt]
    list [dict keys $results] [dict get $results a1 value] [dict get $results a2 difference]
} {{a1 a2} 2.0 0}

foreach {number file} {
    38 relations_output_unparsed.txt
    39 relations_output_noend.txt
    40 relations_output_cut.txt
    41 relations_output_twice.txt
    42 relations_output_garbled.txt
} {
    test relations-$number "$file fails" {
        codeOf {canned $file}
    } {DIOPTER RELATION MAXIMA}
}

test relations-43 {a Maxima error line fails that relation} {
    lindex [::diopter::relations::judge [pair] $point [canned relations_output_error.txt]] 1
} a2

test relations-44 {a missing result line fails that relation} {
    lindex [::diopter::relations::judge [pair] $point [canned relations_output_missing.txt]] 1
} a2

test relations-45 {a difference that is not 0 and a value off the point fail} {
    lindex [::diopter::relations::judge [pair] $point [canned relations_output_mixed.txt]] 1
} {a1 a2}

test relations-46 {values agree within 1e-9 and not past it, in both orders} {
    set a1 [::diopter::relations::evaluate a1 $point]
    set verdicts {}
    foreach factor {1.0000000009 0.9999999991 1.0000000011 0.9999999989} {
        set results [dict create a1 [dict create value [expr {$a1 * $factor}] difference 0] \
            a2 [dict create value 2.0 difference 0]]
        lappend verdicts [lindex [::diopter::relations::judge [pair] $point $results] 1]
    }
    list $verdicts [::diopter::relations::agree 1.0 1.0000000011] [::diopter::relations::agree 1.0000000011 1.0]
} {{{} {} a1 a1} 0 0}

test relations-47 {a value that Maxima could not give as a number fails} {
    set results [dict create a1 [dict create value none difference 0] a2 [dict create value 2.0 difference 0]]
    lindex [::diopter::relations::judge [pair] $point $results] 1
} a1

# the check
test relations-48 {every relation of the repository passes} {
    lassign [::diopter::relations::check $root [makeDirectory symbolic]] report failures
    list $failures [regexp {8 of 8 relations pass} $report] \
        [file exists [file join [makeDirectory symbolic] ours.mac]] [file exists [file join [makeDirectory symbolic] maxima.out]]
} {{} 1 1 1}

test relations-49 {the paper's printed forms fail where ours differ} {
    lindex [::diopter::relations::check $root [makeDirectory symbolic-paper] \
        -relations [file join $cases relations_paper.txt] -point [file join $cases relations_paper_point.txt]] 1
} {rin3 zt f3db l1 noise}

test relations-50 {a form that Maxima cannot load and a relation it does not rederive fail} {
    lindex [::diopter::relations::check $root [makeDirectory symbolic-broken] \
        -relations [file join $cases relations_broken.txt]] 1
} {l1 gain}

test relations-51 {a rederived relation missing from the file fails} {
    lindex [::diopter::relations::check $root [makeDirectory symbolic-short] \
        -relations [file join $cases relations_short.txt]] 1
} l1

test relations-52 {a point at which Maxima divides by zero fails} {
    lassign [::diopter::relations::check $root [makeDirectory symbolic-zero] \
        -point [file join $cases relations_point_zero.txt]] report failures
    list $failures [regexp {l1 .*FAIL: Maxima error} $report]
} {l1 1}

test relations-53 {a garbled point fails before Maxima runs} {
    codeOf {::diopter::relations::check $root [makeDirectory symbolic-garbled] -point [file join $cases relations_point_garbled.txt]}
} {DIOPTER RELATION POINT}

test relations-54 {without maxima on PATH the check fails} -setup {
    set savedPath $::env(PATH)
    set ::env(PATH) [makeDirectory no-maxima]
} -body {
    codeOf {::diopter::relations::check $root [makeDirectory symbolic-none]}
} -cleanup {
    set ::env(PATH) $savedPath
} -result {DIOPTER RELATION TOOL}

test relations-55 {a maxima that stops early or exits with an error fails} -setup {
    set savedPath $::env(PATH)
} -body {
    lmap script {relations_maxima_stopped.sh relations_maxima_exit.sh} {
        set ::env(PATH) [stubPath [file join $cases $script]]:$savedPath
        codeOf {::diopter::relations::check $root [makeDirectory symbolic-stub]}
    }
} -cleanup {
    set ::env(PATH) $savedPath
} -result {{DIOPTER RELATION MAXIMA} {DIOPTER RELATION MAXIMA}}

cleanupTests
