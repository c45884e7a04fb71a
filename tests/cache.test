source [file join [file dirname [file normalize [info script]]] common.tcl]

set trimmed [file join $here cases table_nmos_tt.txt]
set text [readText $trimmed]
set textTable [::diopter::tables::parse $text $trimmed nmos tt]

# A fresh folder NAME in the test's tmpdir with the trimmed table as the
# TYPE table at CORNER, its text changed by the string map EDITS
proc tableFolder {name {type nmos} {corner tt} {edits {}}} {
    set folder [file join [temporaryDirectory] cache $name]
    file delete -force $folder
    file mkdir $folder
    set edited [string map $edits $::text]
    if {$edits ne {} && $edited eq $::text} {
        error "the edits $edits changed nothing"
    }
    set channel [open [::diopter::tables::path $folder $type $corner] w]
    puts -nonewline $channel $edited
    close $channel
    return $folder
}

proc tableFile {folder {type nmos} {corner tt}} {
    return [::diopter::tables::path $folder $type $corner]
}

proc cacheFile {folder {type nmos} {corner tt}} {
    return [::diopter::tables::cachePath [tableFile $folder $type $corner]]
}

proc writeCache {folder {type nmos} {corner tt}} {
    return [::diopter::tables::rewriteCache [tableFile $folder $type $corner] $type $corner]
}

proc loadCode {folder {type nmos} {corner tt}} {
    ::diopter::tables::forget
    return [codeOf [list ::diopter::tables::load $folder $type $corner]]
}

proc readBytes {file} {
    set channel [open $file r]
    fconfigure $channel -translation binary
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc writeBytes {file bytes} {
    set channel [open $file w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $bytes
    close $channel
}

# Where the rows of a cache begin: after its lead line and its header
proc payloadStart {file} {
    set bytes [readBytes $file]
    set end [string first \n $bytes]
    return [expr {$end + 1 + [lindex [string range $bytes 0 $end-1] 2]}]
}

# Points on the grid, between its values and at its edges
set points {
    {l_um 0.13 vgs 0.6 vds 0.6 vbs 0}
    {l_um 0.14 vgs 0.58 vds 0.61 vbs -0.05}
    {l_um 0.15 vgs 0.575 vds 0.3 vbs -0.1}
    {l_um 0.13 vgs 0.6 vds 0 vbs 0}
}

proc lookups {table} {
    return [lmap point $::points {::diopter::tables::lookup $table $point}]
}

# round trip
test cache-1 {a cache gives the lookups, header and axes of its text} {
    set folder [tableFolder trip]
    writeCache $folder
    set cached [::diopter::tables::readCache [tableFile $folder] nmos tt]
    list [expr {[lookups $cached] eq [lookups $textTable]}] \
        [expr {[dict get $cached header] eq [dict get $textTable header]}] \
        [expr {[dict get $cached axes] eq [dict get $textTable axes]}] \
        [expr {[dict get $cached grid] eq [dict get $textTable grid]}]
} {1 1 1 1}

test cache-2 {a load takes the cache where there is one} {
    set folder [tableFolder taken]
    writeCache $folder
    ::diopter::tables::forget
    set loaded [::diopter::tables::load $folder nmos tt]
    list [expr {[lookups $loaded] eq [lookups $textTable]}] [file exists [cacheFile $folder]]
} {1 1}

test cache-3 {a missing cache falls back to the text and writes nothing into the folder} {
    set folder [tableFolder missing]
    ::diopter::tables::forget
    set loaded [::diopter::tables::load $folder nmos tt]
    list [expr {[lookups $loaded] eq [lookups $textTable]}] [lmap file [glob -directory $folder *] {file tail $file}]
} {1 sg13_lv_nmos_tt.txt}

test cache-4 {the cache's header names its format, text, device, corner, axes, rows and checksum} {
    set folder [tableFolder header]
    set bytes [readBytes [writeCache $folder]]
    set end [string first \n $bytes]
    lassign [string range $bytes 0 $end-1] format version length
    set fields [string range $bytes $end+1 $end+$length]
    list $format $version [expr {[dict get $fields text_bytes] == [file size [tableFile $folder]]}] \
        [dict get $fields device] [dict get $fields type] [dict get $fields corner] [dict get $fields rows] \
        [dict keys [dict get $fields axes]] [dict get $fields header kit] [dict exists $fields payload_crc32] \
        [expr {[string length $bytes] - $end - 1 - $length}]
} {diopter-table-cache 1 1 sg13_lv_nmos nmos tt 24 {l_um vgs vds vbs} ihp-sg13g2 1 3648}

# refusals
test cache-5 {a cache whose text grew after it was written is refused} {
    set folder [tableFolder grown]
    writeCache $folder
    set channel [open [tableFile $folder] a]
    puts $channel "# appended"
    close $channel
    loadCode $folder
} {DIOPTER CACHE STALE}

test cache-6 {a cache whose text changed at the same size is refused} {
    set folder [tableFolder changed]
    writeCache $folder
    set size [file size [tableFile $folder]]
    set channel [open [tableFile $folder] w]
    puts -nonewline $channel [string map {" 25.733 " " 25.734 "} $text]
    close $channel
    list [expr {[file size [tableFile $folder]] == $size}] [loadCode $folder]
} {1 {DIOPTER CACHE STALE}}

test cache-7 {the refusal names the command that rewrites the caches} {
    set folder [tableFolder named]
    writeCache $folder
    set channel [open [tableFile $folder] a]
    puts $channel "# appended"
    close $channel
    catch {::diopter::tables::readCache [tableFile $folder] nmos tt} message
    string match "*bin/diopter cache $folder*" $message
} 1

test cache-8 {a cache cut short in its rows is refused} {
    set folder [tableFolder cut]
    set cache [writeCache $folder]
    writeBytes $cache [string range [readBytes $cache] 0 end-100]
    loadCode $folder
} {DIOPTER CACHE TRUNCATED}

test cache-9 {a cache cut short in its header is refused} {
    set folder [tableFolder cutHeader]
    set cache [writeCache $folder]
    writeBytes $cache [string range [readBytes $cache] 0 [expr {[payloadStart $cache] - 50}]]
    loadCode $folder
} {DIOPTER CACHE TRUNCATED}

test cache-10 {an empty cache is refused} {
    set folder [tableFolder empty]
    writeBytes [cacheFile $folder] {}
    loadCode $folder
} {DIOPTER CACHE GARBLED}

test cache-11 {a cache with one byte of its rows changed is refused} {
    set folder [tableFolder flipped]
    set cache [writeCache $folder]
    set bytes [readBytes $cache]
    set at [expr {[payloadStart $cache] + 1000}]
    binary scan $bytes @${at}c byte
    writeBytes $cache [string cat [string range $bytes 0 $at-1] [binary format c [expr {$byte ^ 1}]] [string range $bytes $at+1 end]]
    list [expr {[string length [readBytes $cache]] == [string length $bytes]}] [loadCode $folder]
} {1 {DIOPTER CACHE CHECKSUM}}

test cache-12 {a cache with one byte of its header changed is refused} {
    set folder [tableFolder flippedHeader]
    set cache [writeCache $folder]
    set bytes [readBytes $cache]
    writeBytes $cache [string map {"corner tt" "corner tu"} $bytes]
    loadCode $folder
} {DIOPTER CACHE GARBLED}

test cache-13 {a cache longer than its header says is refused} {
    set folder [tableFolder longer]
    set cache [writeCache $folder]
    writeBytes $cache [string cat [readBytes $cache] [binary format q 1.0]]
    loadCode $folder
} {DIOPTER CACHE GARBLED}

test cache-14 {a cache of another format version is refused} {
    set folder [tableFolder version]
    set cache [writeCache $folder]
    writeBytes $cache [string map {"diopter-table-cache 1 " "diopter-table-cache 2 "} [readBytes $cache]]
    loadCode $folder
} {DIOPTER CACHE FORMAT}

test cache-15 {a file that is not a cache is refused} {
    set folder [tableFolder other]
    file copy -force [tableFile $folder] [cacheFile $folder]
    loadCode $folder
} {DIOPTER CACHE GARBLED}

test cache-16 {the cache of a pmos table beside an nmos table is refused} {
    set folder [tableFolder device]
    set other [tableFolder deviceOther pmos tt {"# device sg13_lv_nmos" "# device sg13_lv_pmos" "# type nmos" "# type pmos"}]
    file copy -force [writeCache $other pmos tt] [cacheFile $folder]
    loadCode $folder
} {DIOPTER CACHE DEVICE}

test cache-17 {the cache of another corner beside a tt table is refused} {
    set folder [tableFolder corner]
    set other [tableFolder cornerOther nmos ss {"# corner tt" "# corner ss"}]
    file copy -force [writeCache $other nmos ss] [cacheFile $folder]
    loadCode $folder
} {DIOPTER CACHE CORNER}

test cache-18 {a cache without its text fails} {
    set folder [tableFolder orphan]
    writeCache $folder
    file delete [tableFile $folder]
    loadCode $folder
} {DIOPTER DATA MISSING}

test cache-19 {a cache of a kit that is not on this machine fails} {
    set folder [tableFolder kit nmos tt {"# kit ihp-sg13g2" "# kit nokit"}]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] cache]
    file mkdir [file join $::env(PDK_ROOT) nokit]
    set written [codeOf {writeCache $folder}]
    file delete [file join $::env(PDK_ROOT) nokit]
    set refused [loadCode $folder]
    set ::env(PDK_ROOT) $saved
    list $written $refused
} {ok {DIOPTER KIT MISSING}}

test cache-20 {a garbled text table writes no cache} {
    set folder [tableFolder garbled nmos tt {" 25.733 " " 25.7x3 "}]
    list [codeOf {writeCache $folder}] [file exists [cacheFile $folder]]
} {{DIOPTER DATA GARBLED} 0}

# the command
proc diopterRun {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin diopter] {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}

test cache-21 {bin/diopter cache rewrites the cache of every table in a folder} {
    set folder [tableFolder command]
    set other [tableFolder command/ss nmos ss {"# corner tt" "# corner ss"}]
    file rename [tableFile $other nmos ss] [tableFile $folder nmos ss]
    writeBytes [cacheFile $folder] {}
    lassign [diopterRun cache $folder] code output
    ::diopter::tables::forget
    list $code [llength [split [string trim $output] \n]] \
        [expr {[lookups [::diopter::tables::readCache [tableFile $folder] nmos tt]] eq [lookups $textTable]}] \
        [codeOf {::diopter::tables::readCache [tableFile $folder nmos ss] nmos ss}]
} {0 2 1 ok}

test cache-22 {bin/diopter cache on a folder without tables fails} {
    set folder [file join [temporaryDirectory] cache none]
    file delete -force $folder
    file mkdir $folder
    lindex [diopterRun cache $folder] 0
} 1

test cache-23 {bin/diopter cache fails on a table that does not read} {
    set folder [tableFolder commandGarbled nmos tt {" 25.733 " " 25.7x3 "}]
    lassign [diopterRun cache $folder] code output
    list $code [string match "*not a number*" $output] [file exists [cacheFile $folder]]
} {1 1 0}

# the loading study, which must fail rather than print a figure it could not measure
proc loadingRun {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root study table_loading.tcl] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

test cache-24 {the loading study without its arguments prints its usage and exits 2} {
    lassign [loadingRun build nmos tt] code output
    list $code [string match "usage: *" $output]
} {2 1}

test cache-25 {the loading study fails on a missing table} {
    set folder [file join [temporaryDirectory] cache nothing]
    file delete -force $folder
    file mkdir $folder
    lassign [loadingRun $folder nmos tt text] code output
    list $code [string match "*cannot read*" $output]
} {1 1}

test cache-26 {the loading study fails on a cache that is refused} {
    set folder [tableFolder loadingStale]
    writeCache $folder
    set channel [open [tableFile $folder] a]
    puts $channel "# appended"
    close $channel
    lassign [loadingRun $folder nmos tt cache] code output
    list $code [string match "*was written from another*" $output]
} {1 1}

test cache-27 {the loading study fails where its points lie outside the table} {
    lassign [loadingRun [tableFolder loadingTrimmed] nmos tt text] code output
    list $code [string match "*outside the table's grid*" $output]
} {1 1}

::diopter::tables::forget
file delete -force [file join [temporaryDirectory] cache]
cleanupTests
