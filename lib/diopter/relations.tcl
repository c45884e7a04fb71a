# Relations of the TIA in the common syntax, their translator and the symbolic check

namespace eval ::diopter::relations {
    variable file [file join [file dirname [file normalize [info script]]] tia.relations]
    variable current {}
    variable pi 3.141592653589793
    variable functions {sqrt}
    # Names that Maxima reads as syntax or constants, and the name that apply
    # gives to its rest arguments, so neither may be a symbol.
    variable reserved {pi sqrt args do for from step thru while unless next in and or not if then else elseif true false inf minf infinity ind und zeroa zerob}
    variable tolerance 1e-9
}

proc ::diopter::relations::fail {code message} {
    return -code error -errorcode [list DIOPTER RELATION $code] "diopter: $message"
}

# tokens
proc ::diopter::relations::tokens {text} {
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
            continue
        }
        if {[regexp {^(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?} $rest word]} {
            lappend tokens [list number $word $position]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest word]} {
            lappend tokens [list name $word $position]
        } elseif {[string range $rest 0 1] eq "**"} {
            set word **
            lappend tokens [list operator $word $position]
        } elseif {[string first [string index $rest 0] "+-*/()"] >= 0} {
            set word [string index $rest 0]
            lappend tokens [list operator $word $position]
        } else {
            fail SYNTAX "unexpected character '[string index $rest 0]' at [expr {$position + 1}] in: $text"
        }
        incr position [string length $word]
    }
    return $tokens
}

# Recursive descent over the tokens. Trees are {number TEXT}, {symbol NAME},
# {pi}, {negate TREE}, {call NAME TREE} and {OPERATOR LEFT RIGHT}.
proc ::diopter::relations::parse {text} {
    set tokens [tokens $text]
    if {![llength $tokens]} {
        fail SYNTAX "the expression is empty"
    }
    set index 0
    set tree [parseSum tokens index $text]
    if {$index < [llength $tokens]} {
        unexpected $tokens $index $text
    }
    return $tree
}

proc ::diopter::relations::unexpected {tokens index text} {
    if {$index >= [llength $tokens]} {
        fail SYNTAX "the expression ends too early: $text"
    }
    lassign [lindex $tokens $index] kind word position
    fail SYNTAX "unexpected '$word' at [expr {$position + 1}] in: $text"
}

proc ::diopter::relations::lookingAt {tokens index words} {
    lassign [lindex $tokens $index] kind word
    return [expr {$kind eq "operator" && $word in $words}]
}

proc ::diopter::relations::parseSum {tokensName indexName text} {
    upvar 1 $tokensName tokens $indexName index
    set tree [parseProduct tokens index $text]
    while {[lookingAt $tokens $index {+ -}]} {
        set operator [lindex $tokens $index 1]
        incr index
        set tree [list $operator $tree [parseProduct tokens index $text]]
    }
    return $tree
}

proc ::diopter::relations::parseProduct {tokensName indexName text} {
    upvar 1 $tokensName tokens $indexName index
    set tree [parseUnary tokens index $text]
    while {[lookingAt $tokens $index {* /}]} {
        set operator [lindex $tokens $index 1]
        incr index
        set tree [list $operator $tree [parseUnary tokens index $text]]
    }
    return $tree
}

# A sign binds looser than **, so -a**2 is -(a**2), and the exponent is
# parsed as a unary again, which makes a**b**c right-associative.
proc ::diopter::relations::parseUnary {tokensName indexName text} {
    upvar 1 $tokensName tokens $indexName index
    if {[lookingAt $tokens $index {+ -}]} {
        set operator [lindex $tokens $index 1]
        incr index
        set operand [parseUnary tokens index $text]
        if {$operator eq "-"} {
            return [list negate $operand]
        }
        return $operand
    }
    set tree [parsePrimary tokens index $text]
    if {[lookingAt $tokens $index **]} {
        incr index
        set tree [list ** $tree [parseUnary tokens index $text]]
    }
    return $tree
}

proc ::diopter::relations::parsePrimary {tokensName indexName text} {
    upvar 1 $tokensName tokens $indexName index
    variable functions
    variable reserved
    if {$index >= [llength $tokens]} {
        unexpected $tokens $index $text
    }
    lassign [lindex $tokens $index] kind word
    if {$kind eq "number"} {
        incr index
        return [list number $word]
    }
    if {$kind eq "name"} {
        incr index
        if {[lookingAt $tokens $index (]} {
            if {$word ni $functions} {
                fail SYNTAX "unknown function $word in: $text"
            }
            incr index
            set argument [parseSum tokens index $text]
            if {![lookingAt $tokens $index )]} {
                unexpected $tokens $index $text
            }
            incr index
            return [list call $word $argument]
        }
        if {$word eq "pi"} {
            return pi
        }
        if {$word in $reserved} {
            fail SYNTAX "$word is reserved and cannot be a symbol in: $text"
        }
        return [list symbol $word]
    }
    if {[lookingAt $tokens $index (]} {
        incr index
        set tree [parseSum tokens index $text]
        if {![lookingAt $tokens $index )]} {
            unexpected $tokens $index $text
        }
        incr index
        return $tree
    }
    unexpected $tokens $index $text
}

# Splits a number as written into its digits and a power of ten, without
# reading it through Tcl, which would take 010 for octal.
proc ::diopter::relations::decimal {text} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $text -> whole fraction exponent]} {
        fail SYNTAX "not a number: $text"
    }
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    return [list [string trimleft $whole 0] $fraction $exponent $digits [expr {$exponent - [string length $fraction]}]]
}

proc ::diopter::relations::tclNumber {text} {
    lassign [decimal $text] whole fraction exponent
    if {$whole eq ""} {
        set whole 0
    }
    if {$fraction eq ""} {
        set fraction 0
    }
    if {$exponent == 0} {
        return $whole.$fraction
    }
    return $whole.${fraction}e$exponent
}

proc ::diopter::relations::maximaNumber {text} {
    lassign [decimal $text] - - - digits scale
    if {$digits eq "0" || $scale == 0} {
        return $digits
    }
    if {$scale > 0} {
        return "($digits*10^$scale)"
    }
    return "($digits/10^[expr {-$scale}])"
}

# Writes a parsed tree for TARGET, tcl or maxima. The two differ only in how a
# number, a symbol, pi and a power are written.
proc ::diopter::relations::emit {tree target} {
    variable pi
    set tcl [expr {$target eq "tcl"}]
    switch -- [lindex $tree 0] {
        number {
            if {$tcl} {
                return [tclNumber [lindex $tree 1]]
            }
            return [maximaNumber [lindex $tree 1]]
        }
        symbol {
            if {$tcl} {
                return "\$[lindex $tree 1]"
            }
            return [lindex $tree 1]
        }
        pi {
            if {$tcl} {
                return $pi
            }
            return %pi
        }
        negate {
            return "(-[emit [lindex $tree 1] $target])"
        }
        call {
            return "[lindex $tree 1]([emit [lindex $tree 2] $target])"
        }
        ** {
            set base [emit [lindex $tree 1] $target]
            set exponent [emit [lindex $tree 2] $target]
            if {$tcl} {
                return "pow($base, $exponent)"
            }
            return "($base^$exponent)"
        }
        default {
            return "([emit [lindex $tree 1] $target] [lindex $tree 0] [emit [lindex $tree 2] $target])"
        }
    }
}

proc ::diopter::relations::emitTcl {tree} {
    return [emit $tree tcl]
}

proc ::diopter::relations::emitMaxima {tree} {
    return [emit $tree maxima]
}

proc ::diopter::relations::treeSymbols {tree} {
    switch -- [lindex $tree 0] {
        number - pi {
            return {}
        }
        symbol {
            return [list [lindex $tree 1]]
        }
        negate {
            return [treeSymbols [lindex $tree 1]]
        }
        call {
            return [treeSymbols [lindex $tree 2]]
        }
        default {
            return [lsort -unique [concat [treeSymbols [lindex $tree 1]] [treeSymbols [lindex $tree 2]]]]
        }
    }
}

proc ::diopter::relations::toTcl {text} {
    return [emitTcl [parse $text]]
}

proc ::diopter::relations::toMaxima {text} {
    return [emitMaxima [parse $text]]
}

# relations file
proc ::diopter::relations::read {file} {
    if {![file readable $file]} {
        fail FILE "cannot read $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    return [parseFile $text $file]
}

# Returns a dict with the dependency order under "order" and, under
# "relations", each relation's text, tree, direct symbols, the relations it
# uses, its inputs through those, and its Tcl form as a lambda.
proc ::diopter::relations::parseFile {text source} {
    variable reserved
    set relations {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set content [string trim [lindex [split $line #] 0]]
        if {$content eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $content -> name expression]} {
            fail SYNTAX "$source:$lineNumber: not a relation of the form name = expression"
        }
        if {$name in $reserved} {
            fail SYNTAX "$source:$lineNumber: $name is reserved"
        }
        if {[dict exists $relations $name]} {
            fail DUPLICATE "$source:$lineNumber: $name is given twice"
        }
        if {[catch {parse $expression} tree options]} {
            fail SYNTAX "$source:$lineNumber: [string map {"diopter: " ""} $tree]"
        }
        dict set relations $name [dict create expression $expression tree $tree \
            direct [treeSymbols $tree] line $lineNumber]
    }
    if {![dict size $relations]} {
        fail SYNTAX "$source: holds no relation"
    }

    set order {}
    set visiting {}
    foreach name [dict keys $relations] {
        visit $relations $name order visiting $source
    }

    foreach name $order {
        set uses {}
        set inputs {}
        foreach symbol [dict get $relations $name direct] {
            if {[dict exists $relations $symbol]} {
                lappend uses $symbol
                lappend inputs {*}[dict get $relations $symbol inputs]
            } else {
                lappend inputs $symbol
            }
        }
        set direct [dict get $relations $name direct]
        set lambda [list $direct [list expr [emitTcl [dict get $relations $name tree]]]]
        dict set relations $name uses $uses
        dict set relations $name inputs [lsort -unique $inputs]
        dict set relations $name lambda $lambda
    }
    return [dict create order $order relations $relations source $source]
}

proc ::diopter::relations::visit {relations name orderName visitingName source} {
    upvar 1 $orderName order $visitingName visiting
    if {$name in $order} {
        return
    }
    if {$name in $visiting} {
        fail CYCLE "$source: [join [concat $visiting $name] { uses }]"
    }
    lappend visiting $name
    foreach symbol [dict get $relations $name direct] {
        if {[dict exists $relations $symbol]} {
            visit $relations $symbol order visiting $source
        }
    }
    set visiting [lrange $visiting 0 end-1]
    lappend order $name
}

proc ::diopter::relations::current {} {
    variable current
    variable file
    if {$current eq ""} {
        set current [read $file]
    }
    return $current
}

proc ::diopter::relations::relation {set name} {
    if {![dict exists $set relations $name]} {
        fail UNKNOWN "no relation $name in [dict get $set source]"
    }
    return [dict get $set relations $name]
}

proc ::diopter::relations::names {} {
    return [dict get [current] order]
}

proc ::diopter::relations::expression {name} {
    return [dict get [relation [current] $name] expression]
}

# The inputs a caller must give, through the relations that NAME uses
proc ::diopter::relations::symbols {name} {
    return [dict get [relation [current] $name] inputs]
}

proc ::diopter::relations::evaluate {name values} {
    return [evaluateIn [current] $name $values]
}

proc ::diopter::relations::evaluateIn {set name values} {
    set target [relation $set $name]
    foreach symbol [dict keys $values] {
        if {[dict exists $set relations $symbol]} {
            fail VALUE "$symbol is a relation and cannot be given a value"
        }
    }
    foreach symbol [dict get $target inputs] {
        if {![dict exists $values $symbol]} {
            fail MISSING "$name needs a value for $symbol"
        }
        dict set values $symbol [number $symbol [dict get $values $symbol]]
    }

    set results {}
    foreach step [dict get $set order] {
        if {$step ne $name && $step ni [needs $set $name]} {
            continue
        }
        set arguments {}
        foreach symbol [dict get $set relations $step direct] {
            if {[dict exists $results $symbol]} {
                lappend arguments [dict get $results $symbol]
            } else {
                lappend arguments [dict get $values $symbol]
            }
        }
        if {[catch {apply [dict get $set relations $step lambda] {*}$arguments} result]} {
            fail DOMAIN "$step cannot be evaluated: $result"
        }
        if {![finite $result]} {
            fail DOMAIN "$step is not finite: $result"
        }
        dict set results $step $result
    }
    return [dict get $results $name]
}

# A caller's value as a double. Integers would make Tcl divide them as
# integers, and 010 would be read as octal, so only decimals are taken.
proc ::diopter::relations::number {symbol value} {
    if {![regexp {^([+-]?)((?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)$} $value -> sign digits]} {
        fail VALUE "$symbol is not a decimal number: $value"
    }
    set result [expr {double("$sign[tclNumber $digits]")}]
    if {![finite $result]} {
        fail VALUE "$symbol is not a finite number: $value"
    }
    return $result
}

proc ::diopter::relations::needs {set name} {
    set needed {}
    foreach used [dict get $set relations $name uses] {
        lappend needed $used {*}[needs $set $used]
    }
    return [lsort -unique $needed]
}

proc ::diopter::relations::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) <= 1.7976931348623157e308}]
}

# point of the two-way evaluation, one `symbol = number` a line
proc ::diopter::relations::readPoint {file} {
    if {![file readable $file]} {
        fail FILE "cannot read $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set point {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set content [string trim [lindex [split $line #] 0]]
        if {$content eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $content -> name value]
                || ![regexp {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]} {
            fail POINT "$file:$lineNumber: not of the form symbol = number"
        }
        if {[dict exists $point $name]} {
            fail POINT "$file:$lineNumber: $name is given twice"
        }
        dict set point $name $value
    }
    return $point
}

proc ::diopter::relations::maxima {} {
    set program [::diopter::spice::onPath maxima]
    if {$program eq ""} {
        fail TOOL "maxima is not on PATH"
    }
    return $program
}

# Maxima input with our forms and the point. Each form is caught on its own,
# so a form that Maxima cannot take fails that relation alone.
proc ::diopter::relations::maximaInput {set point} {
    set lines {}
    set quoted [lmap name [dict get $set order] {string cat \" $name \"}]
    lappend lines "diopter_names : \[[join $quoted {, }]\]\$"
    foreach name [dict get $set order] {
        set form [emitMaxima [dict get $set relations $name tree]]
        set uses [dict get $set relations $name uses]
        if {[llength $uses]} {
            set substitutions [lmap used $uses {string cat $used " = first(diopter_ours\[\"" $used "\"\])"}]
            set form "subst(\[[join $substitutions {, }]\], $form)"
        }
        lappend lines "diopter_ours\[\"$name\"\] : block(\[errormsg : false, caught\],\n    caught : errcatch($form),\n    if caught = \[\] then diopter_unloaded\[\"$name\"\] : string(error), caught)\$"
    }
    set values {}
    dict for {symbol value} $point {
        set sign ""
        if {[string index $value 0] in {+ -}} {
            set sign [string trimleft [string index $value 0] +]
            set value [string range $value 1 end]
        }
        lappend values "$symbol = $sign[maximaNumber $value]"
    }
    lappend lines "diopter_point : \[[join $values {, }]\]\$"
    return [join $lines \n]\n
}

# Reads the lines that derive/tia.mac prints. Returns a dict of relation to
# {value V difference D} or {error MESSAGE}. Anything else in the output, or
# a run that stops before its end line, is an error.
proc ::diopter::relations::results {text echo} {
    set results {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || $line eq $echo} {
            continue
        }
        if {$ended} {
            fail MAXIMA "output after the end line: $line"
        }
        if {$line eq "diopter-end"} {
            set ended 1
            continue
        }
        if {[regexp {^diopter-result (\S+) (\S+) (.+)$} $line -> name value difference]} {
            set entry [dict create value $value difference $difference]
        } elseif {[regexp {^diopter-error (\S+) (.+)$} $line -> name message]} {
            set entry [dict create error "Maxima error: $message"]
        } elseif {[regexp {^diopter-underived (\S+)$} $line -> name]} {
            set entry [dict create error "derive/tia.mac does not rederive it"]
        } elseif {[regexp {^diopter-unkept (\S+)$} $line -> name]} {
            set entry [dict create error "rederived, but not in the relations file"]
        } else {
            fail MAXIMA "unparsed Maxima output: $line"
        }
        if {[dict exists $results $name]} {
            fail MAXIMA "two result lines for $name"
        }
        dict set results $name $entry
    }
    if {!$ended} {
        fail MAXIMA "Maxima stopped before the end line"
    }
    return $results
}

proc ::diopter::relations::agree {ours theirs} {
    variable tolerance
    return [expr {abs($ours - $theirs) <= $tolerance * abs($theirs)}]
}

# Checks every relation of the file against derive/tia.mac, symbolically and
# at the fixed point. Returns the report and the failing relation names.
proc ::diopter::relations::check {root folder args} {
    set options [dict merge [dict create \
        -relations [file join $root lib diopter tia.relations] \
        -point [file join $root derive tia.point]] $args]
    set script [file normalize [file join $root derive tia.mac]]
    if {![file readable $script]} {
        fail FILE "cannot read $script"
    }
    set set [read [dict get $options -relations]]
    set point [readPoint [dict get $options -point]]
    set program [maxima]

    # Maxima input
    file mkdir $folder
    set folder [file normalize $folder]
    set ours [file join $folder ours.mac]
    set channel [open $ours w]
    puts -nonewline $channel [maximaInput $set $point]
    close $channel
    set run [file join $folder run.mac]
    set channel [open $run w]
    puts $channel "diopter_input : \"$ours\"\$"
    puts $channel "batchload(\"$script\")\$"
    close $channel

    # batch run
    set command "batchload(\"$run\")"
    if {[catch {exec $program --very-quiet --userdir=$folder --batch-string=$command\$ \
            < /dev/null 2> [file join $folder maxima.err]} output]} {
        fail MAXIMA "maxima failed: $output"
    }
    set channel [open [file join $folder maxima.out] w]
    puts -nonewline $channel $output
    close $channel
    set results [results $output $command]

    lassign [judge $set $point $results] rows failures
    set total [llength $rows]
    set lines [list \
        "symbolic check of [dict get $set source] against $script" \
        "maxima $program, point [dict get $options -point], Maxima output in $folder" \
        [format "%-8s %-24s %-17s %-17s %s" relation difference tcl maxima verdict] \
        {*}$rows \
        "[expr {$total - [llength $failures]}] of $total relations pass"]
    return [list [join $lines \n] $failures]
}

# One report row per relation and the failing names. A relation fails on a
# missing result line, a Maxima error, a difference that does not settle to
# 0, a Tcl error at the point or values that disagree.
proc ::diopter::relations::judge {set point results} {
    set failures {}
    set rows {}
    set names [dict get $set order]
    foreach name [dict keys $results] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        set symbolic -
        set tclValue -
        set maximaValue -
        set problem ""
        if {![dict exists $results $name]} {
            set problem "no result line"
        } elseif {[dict exists $results $name error]} {
            set problem [dict get $results $name error]
        } else {
            set symbolic [dict get $results $name difference]
            set maximaValue [dict get $results $name value]
            if {[catch {evaluateIn $set $name $point} tclValue]} {
                set problem $tclValue
                set tclValue -
            } elseif {$symbolic ne "0"} {
                set problem "our form differs from the rederived one"
            } elseif {![finite $maximaValue]} {
                set problem "Maxima gave no number"
            } elseif {![agree $tclValue $maximaValue]} {
                set problem "Tcl and Maxima differ at the point"
            }
        }
        if {$problem ne ""} {
            lappend failures $name
        }
        if {[string length $symbolic] > 24} {
            set symbolic "[string range $symbolic 0 20]..."
        }
        if {[finite $tclValue]} {
            set tclValue [format %.10e $tclValue]
        }
        if {[finite $maximaValue]} {
            set maximaValue [format %.10e $maximaValue]
        }
        lappend rows [format "%-8s %-24s %-17s %-17s %s" $name $symbolic $tclValue $maximaValue \
            [expr {$problem eq "" ? "pass" : "FAIL: $problem"}]]
    }
    return [list $rows $failures]
}
