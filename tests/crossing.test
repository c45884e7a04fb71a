source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    return [file join $::here cases crossing_$name]
}

proc crossed {values {cases {a b}}} {
    set rows [::diopter::corners::binding [case limits.toml]]
    return [::diopter::crossing::worst $rows [::diopter::crossing::values [case $values]] $cases]
}

proc worstOf {results} {
    return [lmap result $results {list [dict get $result name] [dict get $result worst] [dict get $result where]}]
}

# worst of unequal values
test crossing-1 {the worse case comes first: least zt, greatest idd} {
    worstOf [crossed values_first.csv]
} {{zt 47 a} {idd 2.0 a}}

test crossing-2 {the worse case comes second: least zt, greatest idd} {
    worstOf [crossed values_second.csv]
} {{zt 47 b} {idd 2.0 b}}

# cases past a limit
test crossing-3 {a case just past each limit is outside, one on the limit is not} {
    lmap result [crossed values_past.csv] {list [dict get $result name] [dict get $result outside]}
} {{zt a} {idd b}}

test crossing-4 {cases inside both limits leave nothing outside} {
    lmap result [crossed values_first.csv] {dict get $result outside}
} {{} {}}

# missing and garbled values
test crossing-5 {a missing values file fails} {
    codeOf {::diopter::crossing::values [case values_absent.csv]}
} {DIOPTER DATA MISSING}

test crossing-6 {a value that is not a number fails} {
    codeOf {::diopter::crossing::values [case values_garbled.csv]}
} {DIOPTER DATA GARBLED}

test crossing-7 {a line short of a field fails} {
    codeOf {::diopter::crossing::values [case values_short.csv]}
} {DIOPTER DATA GARBLED}

test crossing-8 {columns in another order fail} {
    codeOf {::diopter::crossing::values [case values_header.csv]}
} {DIOPTER DATA COLUMN}

test crossing-9 {a header with no values fails} {
    codeOf {::diopter::crossing::values [case values_empty.csv]}
} {DIOPTER DATA EMPTY}

test crossing-10 {values of the schematic fail} {
    codeOf {::diopter::crossing::values [case values_schematic.csv]}
} {DIOPTER DATA GARBLED}

test crossing-10a {a value given twice at one case fails} {
    codeOf {::diopter::crossing::values [case values_twice.csv]}
} {DIOPTER DATA GARBLED}

test crossing-10b {a row whose unit changes between cases fails} {
    codeOf {::diopter::crossing::values [case values_unit.csv]}
} {DIOPTER DATA GARBLED}

test crossing-11 {a binding row with no values fails} {
    codeOf {crossed values_no_row.csv}
} {DIOPTER DATA ROW}

test crossing-12 {a row with no value at one case fails} {
    codeOf {crossed values_no_case.csv}
} {DIOPTER DATA ROW}

test crossing-13 {a value at a case the study did not ask for fails} {
    codeOf {crossed values_first.csv a}
} {DIOPTER DATA GARBLED}

# signoff's printed verdicts
test crossing-14 {the table agrees with signoff's verdicts, met and missed} {
    ::diopter::crossing::agree [crossed values_first.csv] \
        [::diopter::crossing::verdicts [readText [case signoff_first.txt]] first]
    ::diopter::crossing::agree [crossed values_past.csv] \
        [::diopter::crossing::verdicts [readText [case signoff_past.txt]] past]
} {}

test crossing-15 {a worst value other than signoff's fails} {
    codeOf {::diopter::crossing::agree [crossed values_first.csv] \
        [::diopter::crossing::verdicts [readText [case signoff_other.txt]] other]}
} {DIOPTER CROSSING DISAGREE}

test crossing-16 {a row outside its limit that signoff prints as met fails} {
    codeOf {::diopter::crossing::agree [crossed values_past.csv] \
        [::diopter::crossing::verdicts [readText [case signoff_status.txt]] status]}
} {DIOPTER CROSSING DISAGREE}

test crossing-17 {a verdict line that does not parse fails} {
    codeOf {::diopter::crossing::verdicts [readText [case signoff_garbled.txt]] garbled}
} {DIOPTER DATA GARBLED}

test crossing-18 {a row with no printed verdict fails} {
    codeOf {::diopter::crossing::agree [crossed values_first.csv] \
        [::diopter::crossing::verdicts [readText [case signoff_no_row.txt]] no_row]}
} {DIOPTER DATA ROW}

test crossing-19 {the table lists the cases outside by row} {
    lrange [::diopter::crossing::table [crossed values_past.csv] {a b}] end-1 end
} {{Outside the specification on zt: a} {Outside the specification on idd: b}}

test crossing-20 {a count of values that does not parse fails} {
    codeOf {::diopter::crossing::verdicts [readText [case signoff_suffix.txt]] suffix}
} {DIOPTER DATA GARBLED}

test crossing-21 {another number of cases outside than signoff's fails} {
    codeOf {::diopter::crossing::agree [crossed values_past.csv] \
        [::diopter::crossing::verdicts [readText [case signoff_count.txt]] count]}
} {DIOPTER CROSSING DISAGREE}

test crossing-22 {a run of one case prints no count, and a miss there is one case outside} {
    set verdicts [::diopter::crossing::verdicts [readText [case signoff_one.txt]] one]
    list [dict get $verdicts zt count] [dict get $verdicts zt past] [dict get $verdicts idd past]
} {1 0 1}

test crossing-23 {two cases against signoff's count of one fails} {
    codeOf {::diopter::crossing::agree [crossed values_first.csv] \
        [::diopter::crossing::verdicts [readText [case signoff_one_met.txt]] one_met]}
} {DIOPTER CROSSING DISAGREE}

cleanupTests
