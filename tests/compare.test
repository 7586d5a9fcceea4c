# lull::compare tests

package require tcltest 2.5
package require json

namespace eval ::compare::test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases compare]
    variable fixtures [file join $root tests fixtures compare]
    lappend ::auto_path [file join $root tcl]
    package require lull

    # Give each test its own output folder
    variable serial 0
    proc fresh {} {
        variable serial
        incr serial
        set directory [file join [temporaryDirectory] compare-$serial]
        file delete -force $directory
        return $directory
    }

    # Files a failed call left behind, hidden ones included
    proc leftovers {directory} {
        if {![file exists $directory]} {
            return {}
        }
        set names [glob -nocomplain -tails -directory $directory * .*]
        return [lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
    }

    # Hold what a command prints on stdout
    oo::class create Capture {
        variable text
        constructor {} {
            set text {}
        }
        method initialize {handle mode} {
            return {initialize finalize write}
        }
        method finalize {handle} {}
        method write {handle data} {
            append text $data
            return {}
        }
        method text {} {
            return $text
        }
    }

    # Run lull::compare on case files and keep its printed lines
    #
    # Returns a dict of status, message (the result or the error), lines and
    # dir. Names without a folder are taken from the case folder.
    proc run {predicted measured pending args} {
        variable cases
        set paths {}
        foreach name [list $predicted $measured $pending] {
            lappend paths [expr {[file pathtype $name] eq "absolute" ? $name : [file join $cases $name]}]
        }
        lassign $paths predicted measured pending
        set directory [fresh]
        set capture [Capture new]
        flush stdout
        chan push stdout $capture
        set status [catch {
            lull::compare -predicted $predicted -measured $measured -pending $pending \
                    -config [file join $cases config none.toml] -dir $directory {*}$args
        } message]
        flush stdout
        chan pop stdout
        set lines [split [string trimright [$capture text] \n] \n]
        $capture destroy
        return [dict create status $status message $message lines $lines dir $directory]
    }

    # Lines of a run that start with a word
    proc linesOf {result word} {
        return [lsearch -all -inline -glob [dict get $result lines] "$word *"]
    }

    # Figure, at and rounded error of each row of a result
    proc errors {rows} {
        set summary {}
        foreach row $rows {
            set error [dict get $row error]
            if {$error ne "undefined"} {
                set error [format %+.2f $error]
            }
            lappend summary [list [dict get $row figure] [dict get $row at] $error]
        }
        return $summary
    }

    proc readJson {path} {
        set channel [open $path]
        set data [json::json2dict [read $channel]]
        close $channel
        return $data
    }

    puts "compare: errors on both sides of the limit"

    test compare-1.1 {+19.9 %, -19.9 % and exactly 20 % in both signs pass} -body {
        set result [run inside.sc.json signoff none.pending]
        list [dict get $result status] [errors [dict get $result message rows]] \
                [dict get $result message misses] [lrange [dict get $result lines] end-1 end]
    } -result {0 {{ripple {iload 350u} +19.90} {ripple {iload -350u} -19.90} {droop {iload 350u} -20.00} {droop {iload -350u} +20.00}} {} {{no misses} {nothing missing}}}

    test compare-1.2 {+20.1 % and -20.1 % are misses, printed exactly, and fail unlisted} -body {
        set result [run past.sc.json signoff none.pending]
        set pending [file join $cases none.pending]
        list [dict get $result status] [dict get $result message] [linesOf $result miss] \
                [expr {"miss ripple tt_3v3_27c iload=350u: predicted 120.1 mV, measured 100 mV, error +20.1 % (not listed in $pending)" in [dict get $result lines]}] \
                [expr {"miss ripple tt_3v3_27c iload=-350u: predicted 79.9 mV, measured 100 mV, error -20.1 % (not listed in $pending)" in [dict get $result lines]}]
    } -match glob -result [list 1 "lull::compare: 2 misses are not listed in *none.pending" {{miss ripple * +20.1 % *} {miss ripple * -20.1 % *}} 1 1]

    test compare-1.3 {20.01 % past the limit is a miss in both signs} -body {
        set result [run hair.sc.json signoff none.pending]
        list [dict get $result status] [dict get $result message] [llength [linesOf $result miss]]
    } -match glob -result {1 {lull::compare: 2 misses are not listed in *} 2}

    test compare-1.4 {misses listed by their exact key pass and name the key} -body {
        set result [run past.sc.json signoff exact.pending]
        list [dict get $result status] [llength [dict get $result message misses]] \
                [lsort -unique [lmap row [dict get $result message misses] {dict get $row listed}]] \
                [lindex [linesOf $result miss] 0]
    } -result {0 2 {project:compare:ripple:tt_3v3_27c:iload=-350u project:compare:ripple:tt_3v3_27c:iload=350u} {miss ripple tt_3v3_27c iload=350u: predicted 120.1 mV, measured 100 mV, error +20.1 % (listed as project:compare:ripple:tt_3v3_27c:iload=350u)}}

    test compare-1.5 {a pending row with a pattern fails and writes nothing} -body {
        set result [run past.sc.json signoff glob.pending]
        list [dict get $result status] [dict get $result message] [leftovers [dict get $result dir]]
    } -match glob -result {1 {lull::compare: line 4 of *glob.pending lists project:compare:rip*:tt_*, a pattern; name the figure and its corners} {}}

    test compare-1.7 {a pending row without corners fails and writes nothing} -body {
        set result [run past.sc.json signoff no_corner.pending]
        list [dict get $result status] [dict get $result message] [leftovers [dict get $result dir]]
    } -match glob -result {1 {lull::compare: line 2 of *no_corner.pending lists project:compare:ripple, which names no corner *} {}}

    test compare-1.9 {a row that names the sunk load excuses that miss alone} -body {
        set result [run past.sc.json signoff load.pending]
        list [dict get $result status] [dict get $result message] [linesOf $result miss]
    } -match glob -result {1 {lull::compare: 1 miss is not listed in *load.pending} {{miss ripple tt_3v3_27c iload=350u: * (not listed in *)} {miss ripple tt_3v3_27c iload=-350u: * (listed as project:compare:ripple:tt_3v3_27c:iload=-350u)}}}

    test compare-1.10 {a row whose setting has no value fails} -body {
        set result [run past.sc.json signoff settings.pending]
        list [dict get $result status] [dict get $result message]
    } -match glob -result {1 {*lists project:compare:ripple:tt_3v3_27c:iload, whose settings are not NAME=VALUE, each once}}

    test compare-1.8 {a pending row that names a corner twice fails} -body {
        set result [run past.sc.json signoff repeated.pending]
        list [dict get $result status] [dict get $result message]
    } -match glob -result {1 {*lists project:compare:ripple:tt_3v3_27c,tt_3v3_27c, whose corners are empty or repeated}}

    test compare-1.6 {-limit moves the verdict} -body {
        set wide [run past.sc.json signoff none.pending -limit 20.2]
        set narrow [run inside.sc.json signoff none.pending -limit 19.8]
        list [dict get $wide status] [dict get $narrow status] [dict get $narrow message]
    } -match glob -result {0 1 {lull::compare: 4 misses are not listed in *}}

    puts "compare: figures missing on either side"

    foreach {name figure line} {
        no-log   settle         {missing settle tt_3v3_27c iload=350u: no measurement}
        no-name  noload_current {missing noload_current tt_3v3_27c: no measurement}
        no-report area          {missing area -: no measurement}
    } {
        test compare-2.$name "$figure without a measurement fails" -body {
            set result [run unmeasured.sc.json bench none.pending -figures $figure]
            list [dict get $result status] [dict get $result message] [linesOf $result missing]
        } -match glob -result [list 1 "lull::compare: 1 figure is missing" \
                [list "$line (a pending row cannot excuse a missing figure)"]]
    }

    test compare-2.at {-at leaves out the predictions at other loads} -body {
        set all [run inside.sc.json bench none.pending -figures ripple]
        set drawn [run inside.sc.json bench none.pending -figures ripple -at {iload 350u}]
        list [dict get $all status] [dict get $all message] [linesOf $all missing] \
                [dict get $drawn status] [llength [dict get $drawn message rows]]
    } -result {1 {lull::compare: 1 figure is missing} {{missing ripple tt_3v3_27c iload=-350u: no measurement (a pending row cannot excuse a missing figure)}} 0 1}

    test compare-2.listed {the three figures without a measurement fail though listed, and their rows are stale} -body {
        set result [run unmeasured.sc.json bench missing.pending]
        set data [readJson [file join [dict get $result dir] compare.json]]
        list [dict get $result status] [dict get $result message] [linesOf $result missing] \
                [lmap item [dict get $data missing] {dict get $item listed}] \
                [lmap item [dict get $data stale] {dict get $item key}] [dict get $data status]
    } -result {1 {lull::compare: 3 figures are missing, and 3 corners of pending rows are stale} {{missing settle tt_3v3_27c iload=350u: no measurement (a pending row cannot excuse a missing figure)} {missing noload_current tt_3v3_27c: no measurement (a pending row cannot excuse a missing figure)} {missing area -: no measurement (a pending row cannot excuse a missing figure)}} {null null null} {project:compare:settle:tt_3v3_27c:iload=350u project:compare:noload_current:tt_3v3_27c project:compare:area:-} fail}

    test compare-2.report {the area is read from the sign-off report} -body {
        set result [run unmeasured.sc.json signoff none.pending -figures area]
        set row [lindex [dict get $result message rows] 0]
        list [dict get $result status] [dict get $row measured] [format %.1f [dict get $row error]] \
                [lindex [dict get $result lines] 2]
    } -result {0 200000.0 5.0 {  -       area    -     2.1e+05     2e+05  um2   +5.0 %}}

    test compare-2.null {a figure the sign-off report gives as null has no measurement} -body {
        set result [run null_report.sc.json signoff none.pending]
        list [dict get $result status] [dict get $result message] [linesOf $result missing]
    } -result {1 {lull::compare: 1 figure is missing} {{missing density -: no measurement (a pending row cannot excuse a missing figure)}}}

    test compare-2.no-prediction {a named figure without a prediction fails} -body {
        set result [run inside.sc.json signoff none.pending -figures {ripple efficiency}]
        list [dict get $result status] [dict get $result message] [linesOf $result missing] \
                [file exists [file join [dict get $result dir] compare.json]]
    } -result {1 {lull::compare: 1 figure is missing} {{missing efficiency -: no prediction (a pending row cannot excuse a missing figure)}} 1}

    test compare-2.no-prediction-listed {a named figure without a prediction fails though listed, and its row is stale} -body {
        set result [run inside.sc.json signoff missing.pending -figures {ripple efficiency}]
        list [dict get $result status] [dict get $result message] [linesOf $result missing] \
                [linesOf $result stale]
    } -result {1 {lull::compare: 1 figure is missing, and 1 corner of a pending row is stale} {{missing efficiency -: no prediction (a pending row cannot excuse a missing figure)}} {{stale pending row project:compare:efficiency:-: nothing misses under efficiency -, remove it from the row}}}

    test compare-2.sunk-unmeasured {a sunk-load run absent at ff fails though a row names its figure, corner and load} -setup {
        set measured [file join [temporaryDirectory] compare-sunk-unmeasured]
        file delete -force $measured
        file copy [file join $cases signoff] $measured
        foreach folder [glob -directory [file join $measured spec midlevel] ff_3v6_m40c_iload_-350u*] {
            file delete -force $folder
        }
    } -body {
        set result [run sunk_ff.sc.json $measured sunk_ff.pending]
        set data [readJson [file join [dict get $result dir] compare.json]]
        list [dict get $result status] [dict get $result message] \
                [lmap row [dict get $data rows] {list [dict get $row corner] [dict get $row at] [dict get $row error_pct]}] \
                [linesOf $result missing] [linesOf $result stale] \
                [lmap item [dict get $data missing] {dict get $item listed}] [dict get $data status]
    } -cleanup {
        file delete -force $measured
    } -result {1 {lull::compare: 1 figure is missing, and 1 corner of a pending row is stale} {{tt_3v3_27c {iload 350u} 0} {tt_3v3_27c {iload -350u} 0} {ff_3v6_m40c {iload 350u} 0}} {{missing droop ff_3v6_m40c iload=-350u: no measurement (a pending row cannot excuse a missing figure)}} {{stale pending row project:compare:droop:ff_3v6_m40c:iload=-350u: nothing misses under droop ff_3v6_m40c iload=-350u, remove it from the row}} null fail}

    test compare-2.sunk-unpredicted {predictions without the sunk load fail though rows name its figures} -body {
        set result [run drawn_load.sc.json signoff sunk_load.pending -config [file join $cases config tt_only.toml] \
                -figures {ripple droop}]
        set data [readJson [file join [dict get $result dir] compare.json]]
        list [dict get $result status] [dict get $result message] [linesOf $result missing] \
                [linesOf $result stale] [lmap item [dict get $data missing] {dict get $item listed}]
    } -result {1 {lull::compare: 2 figures are missing, and 2 corners of pending rows are stale} {{missing droop tt_3v3_27c iload=-350u: no prediction, measured by the sign-off (a pending row cannot excuse a missing figure)} {missing ripple tt_3v3_27c iload=-350u: no prediction, measured by the sign-off (a pending row cannot excuse a missing figure)}} {{stale pending row project:compare:ripple:tt_3v3_27c:iload=-350u: nothing misses under ripple tt_3v3_27c iload=-350u, remove it from the row} {stale pending row project:compare:droop:tt_3v3_27c:iload=-350u: nothing misses under droop tt_3v3_27c iload=-350u, remove it from the row}} {null null}}

    test compare-2.unpredicted-stale {a row of a figure that no prediction gives is stale when the sign-off asks for the figure} -body {
        set result [run drawn_load.sc.json signoff sunk_load.pending -config [file join $cases config tt_only.toml]]
        list [dict get $result status] [dict get $result message] [llength [linesOf $result missing]] \
                [lsearch -all -inline [linesOf $result stale] "*deviation*"]
    } -result {1 {lull::compare: 6 figures are missing, and 3 corners of pending rows are stale} 6 {{stale pending row project:compare:deviation:tt_3v3_27c:iload=-350u: nothing misses under deviation tt_3v3_27c iload=-350u, remove it from the row}}}

    puts "compare: stale rows of the pending list"

    test compare-3.1 {a compare row over passing figures is stale and fails} -body {
        set result [run inside.sc.json signoff exact.pending]
        list [dict get $result status] [dict get $result message] [linesOf $result stale]
    } -result {1 {lull::compare: 2 corners of pending rows are stale} {{stale pending row project:compare:ripple:tt_3v3_27c:iload=350u: nothing misses under ripple tt_3v3_27c iload=350u, remove it from the row} {stale pending row project:compare:ripple:tt_3v3_27c:iload=-350u: nothing misses under ripple tt_3v3_27c iload=-350u, remove it from the row}}}

    test compare-3.2 {rows of figures not compared in this call are left alone} -body {
        set result [run inside.sc.json signoff exact.pending -figures droop]
        list [dict get $result status] [linesOf $result stale]
    } -result {0 {}}

    test compare-3.3 {rows listing missing figures of another call are stale} -body {
        set result [run unmeasured.sc.json signoff missing.pending -figures {ripple area}]
        list [dict get $result status] [dict get $result message] [linesOf $result stale]
    } -result {1 {lull::compare: 1 corner of a pending row is stale} {{stale pending row project:compare:area:-: nothing misses under area -, remove it from the row}}}

    test compare-3.6 {a call narrowed by -at judges only the rows at its settings} -body {
        set narrow [run inside.sc.json signoff load.pending -at {iload 350u}]
        set sunk [run inside.sc.json signoff load.pending -at {iload -350u}]
        list [dict get $narrow status] [linesOf $narrow stale] [dict get $sunk status] \
                [dict get $sunk message] [linesOf $sunk stale]
    } -result {0 {} 1 {lull::compare: 1 corner of a pending row is stale} {{stale pending row project:compare:ripple:tt_3v3_27c:iload=-350u: nothing misses under ripple tt_3v3_27c iload=-350u, remove it from the row}}}

    test compare-3.5 {a row over two corners of which one misses is stale at the other} -body {
        set result [run past.sc.json signoff corners.pending]
        list [dict get $result status] [dict get $result message] [linesOf $result stale] \
                [llength [lsearch -all [linesOf $result miss] "*(listed as project:compare:ripple:tt_3v3_27c,ss_3v0_125c:iload=*)"]]
    } -result {1 {lull::compare: 2 corners of pending rows are stale} {{stale pending row project:compare:ripple:tt_3v3_27c,ss_3v0_125c:iload=350u: nothing misses under ripple ss_3v0_125c iload=350u, remove it from the row} {stale pending row project:compare:ripple:tt_3v3_27c,ss_3v0_125c:iload=-350u: nothing misses under ripple ss_3v0_125c iload=-350u, remove it from the row}} 2}

    test compare-3.4 {a compare row without a reason fails and writes nothing} -body {
        set result [run past.sc.json signoff no_reason.pending]
        list [dict get $result status] [dict get $result message] [leftovers [dict get $result dir]]
    } -match glob -result {1 {lull::compare: line 4 of *no_reason.pending lists project:compare:ripple:tt_3v3_27c without a reason} {}}

    puts "compare: missing and garbled inputs that must fail and write nothing"

    foreach {name predicted measured pending pattern} {
        no-predictions-file    absent.sc.json            signoff         none.pending              {lull::compare: the predictions file *absent.sc.json does not exist, run lull::sc first}
        predictions-not-json   not_json.sc.json          signoff         none.pending              {lull::compare: the predictions file *not_json.sc.json is not a JSON object}
        predictions-array      array.sc.json             signoff         none.pending              {lull::compare: the predictions file *array.sc.json is not a JSON object}
        cut-exponent           cut_exponent.sc.json      signoff         none.pending              {lull::compare: the predictions file *cut_exponent.sc.json is not a JSON object}
        trailing-text          trailing.sc.json          signoff         none.pending              {lull::compare: the predictions file *trailing.sc.json is not a JSON object}
        two-objects            two_objects.sc.json       signoff         none.pending              {lull::compare: the predictions file *two_objects.sc.json is not a JSON object}
        no-predictions         no_predictions.sc.json    signoff         none.pending              {lull::compare: *no_predictions.sc.json has no predictions list}
        predictions-text       predictions_text.sc.json  signoff         none.pending              {lull::compare: the predictions of *predictions_text.sc.json are not a list}
        empty-predictions      empty.sc.json             signoff         none.pending              {lull::compare: *empty.sc.json holds no prediction}
        entry-number           entry_number.sc.json      signoff         none.pending              {lull::compare: prediction 1 of *entry_number.sc.json is not an object}
        no-figure              no_figure.sc.json         signoff         none.pending              {lull::compare: prediction 1 of *no_figure.sc.json has no figure}
        no-measure             no_measure.sc.json        signoff         none.pending              {lull::compare: prediction 1 of *no_measure.sc.json has no measure}
        no-corner              no_corner.sc.json         signoff         none.pending              {lull::compare: prediction 1 of *no_corner.sc.json has no corner}
        no-at                  no_at.sc.json             signoff         none.pending              {lull::compare: prediction 1 of *no_at.sc.json has no at}
        no-value               no_value.sc.json          signoff         none.pending              {lull::compare: prediction 1 of *no_value.sc.json has no value}
        no-unit                no_unit.sc.json           signoff         none.pending              {lull::compare: prediction 1 of *no_unit.sc.json has no unit}
        figure-colon           colon_figure.sc.json      signoff         none.pending              {lull::compare: prediction 1 of *colon_figure.sc.json has the figure name 'ripple:ss'}
        measure-slash          slash_measure.sc.json     signoff         none.pending              {lull::compare: prediction 1 of *slash_measure.sc.json has the measure 'midlevel/ripple_mv', expected BENCH.NAME}
        corner-slash           slash_corner.sc.json      signoff         none.pending              {lull::compare: prediction 1 of *slash_corner.sc.json has the corner '../tt_3v3_27c'}
        at-text                at_text.sc.json           signoff         none.pending              {lull::compare: prediction 1 of *at_text.sc.json has an at entry that is not an object}
        at-value-slash         slash_at.sc.json          signoff         none.pending              {lull::compare: prediction 1 of *slash_at.sc.json has the at entry 'iload: 350u/-350u'}
        at-value-space         space_at.sc.json          signoff         none.pending              {lull::compare: prediction 1 of *space_at.sc.json has the at entry 'iload: 350 u'}
        at-name-space          space_at_name.sc.json     signoff         none.pending              {lull::compare: prediction 1 of *space_at_name.sc.json has the at entry 'load current: 350u'}
        value-text             bad_value.sc.json         signoff         none.pending              {lull::compare: prediction 1 of *bad_value.sc.json has the value 'fast', not a number}
        twice                  twice.sc.json             signoff         none.pending              {lull::compare: *twice.sc.json predicts ripple tt_3v3_27c iload=350u twice}
        log-text               garbled_log.sc.json       signoff         none.pending              {lull::compare: *ff_3v6_m40c_iload_350u/run.log gives ripple_mv = abc, not a number}
        sample-lacking         half_samples.sc.json      signoff         none.pending              {lull::compare: *ss_3v0_m40c_iload_350u_sample_2/run.log gives no ripple_mv while 1 other sample of ss_3v0_m40c_iload_350u gives it}
        sample-no-log          lost_sample.sc.json       signoff         none.pending              {lull::compare: *ff_3v6_m40c_iload_-350u_sample_2/run.log does not exist while 1 other sample of ff_3v6_m40c_iload_-350u gives it}
        report-not-json        unmeasured.sc.json        garbled_report  none.pending              {lull::compare: the sign-off report *garbled_report/report.json is not a JSON object}
        report-no-figures      unmeasured.sc.json        no_figures      none.pending              {lull::compare: the sign-off report *no_figures/report.json has no figures object}
        report-figures-list    unmeasured.sc.json        figures_list    none.pending              {lull::compare: the sign-off report *figures_list/report.json has no figures object}
        report-text            unmeasured.sc.json        text_report     none.pending              {lull::compare: the sign-off report *text_report/report.json gives lull_midrail.area_um2 = large, not a number}
        no-pending             past.sc.json              signoff         absent.pending            {lull::compare: the pending list *absent.pending does not exist}
        pending-no-figure      past.sc.json              signoff         no_figure.pending         {lull::compare: line 2 of *no_figure.pending lists project:compare::tt_3v3_27c, which names no figure}
        pending-extra-part     past.sc.json              signoff         extra_part.pending        {lull::compare: line 1 of *extra_part.pending lists project:compare:ripple:tt_3v3_27c:iload=350u:draft, which has more parts than figure, corners and settings}
        pending-empty-corner   past.sc.json              signoff         empty_corner.pending      {lull::compare: line 1 of *empty_corner.pending lists project:compare:ripple:tt_3v3_27c,, whose corners are empty or repeated}
        pending-no-corners     inside.sc.json            signoff         no_corners.pending        {lull::compare: line 1 of *no_corners.pending lists project:compare:ripple:, whose corners are empty or repeated}
        pending-setting-twice  past.sc.json              signoff         repeated_setting.pending  {lull::compare: line 1 of *repeated_setting.pending lists project:compare:ripple:tt_3v3_27c:iload=350u,iload=-350u, whose settings are not NAME=VALUE, each once}
        no-measurements        past.sc.json              absent          none.pending              {lull::compare: the measurement folder *absent does not exist, run signoff first}
    } {
        test compare-4.$name "$name fails, names the file and writes nothing" -body {
            set figures [expr {[string match report-* $name] ? "area" : "all"}]
            set result [run $predicted $measured $pending -figures $figures]
            set message [dict get $result message]
            list [dict get $result status] [string match $pattern $message] $message \
                    [dict get $result lines] [leftovers [dict get $result dir]]
        } -match glob -result {1 1 * {} {}}
    }

    test compare-4.report-folder {a report.json that is a folder fails and writes nothing} -setup {
        set measured [file join [temporaryDirectory] compare-report-folder]
        file mkdir [file join $measured report.json]
    } -body {
        set result [run unmeasured.sc.json $measured none.pending -figures area]
        list [dict get $result status] [dict get $result message] [dict get $result lines] \
                [leftovers [dict get $result dir]]
    } -cleanup {
        file delete -force $measured
    } -match glob -result {1 {lull::compare: the sign-off report *compare-report-folder/report.json does not exist} {} {}}

    foreach {name arguments pattern} {
        limit-zero     {-limit 0}          {*-limit must lie between 0 and 100 %, got 0.0}
        limit-hundred  {-limit 100}        {*-limit must lie between 0 and 100 %, got 100.0}
        limit-negative {-limit -5}         {*-limit must lie between 0 and 100 %*}
        limit-text     {-limit tight}      {*-limit must be a number, got 'tight'}
        figures-empty  {-figures {}}       {*-figures must be all or a list of figure names*}
        figures-brace  {-figures \{ripple} {*-figures must be all or a list of figure names, got '\{ripple'}
        at-odd         {-at iload}         {*-at must be a list of names and values*}
        unknown        {-tolerance 5}      {*unknown option -tolerance*}
        odd            {-limit}            {*option -limit has no value}
    } {
        test compare-4.$name "lull::compare $arguments fails and writes nothing" -body {
            set result [run past.sc.json signoff none.pending {*}$arguments]
            set message [dict get $result message]
            list [dict get $result status] [string match $pattern $message] $message \
                    [leftovers [dict get $result dir]]
        } -match glob -result {1 1 * {}}
    }

    puts "compare: the worst error in either order"

    foreach {name first second expected line} {
        large-a worst_a -350u -40.00 {worst error: ripple tt_3v3_27c iload=-350u, -40.0 %}
        large-b worst_b -350u -40.00 {worst error: ripple tt_3v3_27c iload=-350u, -40.0 %}
        small-a small_a 350u +10.00  {worst error: ripple tt_3v3_27c iload=350u, +10.0 %}
        small-b small_b 350u +10.00  {worst error: ripple tt_3v3_27c iload=350u, +10.0 %}
    } {
        test compare-5.$name "$first.sc.json reports [string range $line 13 end]" -body {
            set result [run $first.sc.json signoff none.pending -limit 50]
            set worst [dict get $result message worst]
            list [dict get $result status] [dict get $worst at] [format %+.2f [dict get $worst error]] \
                    [linesOf $result worst]
        } -result [list 0 [list iload $second] $expected [list $line]]
    }

    puts "compare: sample means, a zero measurement and the result file"

    test compare-6.last {the last line of a figure in a log counts} -body {
        set result [run small_a.sc.json signoff none.pending]
        lmap row [dict get $result message rows] {dict get $row measured}
    } -result {100.0 100.0}

    test compare-6.1 {three samples of 1, 2 and 6 give 3 and the table says so} -body {
        set result [run mean.sc.json signoff none.pending]
        set row [lindex [dict get $result message rows] 0]
        list [dict get $result status] [dict get $row measured] [dict get $row samples] \
                [string match "*samples 3" [lindex [dict get $result lines] 2]]
    } -result {0 3.0 3 1}

    test compare-6.2 {a measured 0 is a miss with an undefined error at any limit} -body {
        set result [run zero.sc.json signoff none.pending -limit 99]
        list [dict get $result status] [dict get $result message] [linesOf $result miss] \
                [linesOf $result worst]
    } -match glob -result {1 {lull::compare: 1 miss is not listed in *} {{miss deviation tt_3v3_27c iload=350u: predicted 1 %, measured 0 %, error undefined (not listed in *none.pending)}} {{worst error: deviation tt_3v3_27c iload=-350u, +0.0 %}}}

    test compare-6.3 {a listed zero measurement passes} -body {
        set result [run zero.sc.json signoff zero.pending]
        list [dict get $result status] [errors [dict get $result message misses]]
    } -result {0 {{deviation {iload 350u} undefined}}}

    test compare-6.4 {compare.json holds the rows, the worst error and the verdict} -body {
        set result [run past.sc.json signoff exact.pending]
        set data [readJson [file join [dict get $result dir] compare.json]]
        list [dict get $data status] [llength [dict get $data rows]] \
                [format %.2f [dict get $data worst error_pct]] [dict get $data worst at] \
                [lmap row [dict get $data misses] {dict get $row listed}] [dict get $data missing] \
                [leftovers [dict get $result dir]]
    } -result {pass 2 20.10 {iload 350u} {project:compare:ripple:tt_3v3_27c:iload=350u project:compare:ripple:tt_3v3_27c:iload=-350u} {} compare.json}

    test compare-6.5 {a failing call writes compare.json with the failing verdict} -body {
        set result [run zero.sc.json signoff none.pending]
        set data [readJson [file join [dict get $result dir] compare.json]]
        list [dict get $result status] [dict get $result message] [dict get $data status] \
                [lmap row [dict get $data misses] {dict get $row error_pct}]
    } -match glob -result {1 {lull::compare: 1 miss is not listed in *none.pending} fail null}

    puts "compare: a run.log of the sign-off"

    test compare-7.1 {the real ripple of tt_3v3_27c at 350 uA reads 40.645 mV} -body {
        set result [run real.sc.json [file join $fixtures real] none.pending]
        set row [lindex [dict get $result message rows] 0]
        list [dict get $result status] [dict get $row measured] [dict get $row samples] \
                [format %+.1f [dict get $row error]]
    } -result {0 40.645 0 -6.0}

    puts "compare: a call that compares less than the sign-off measures"

    test compare-8.1 {an -at value that no prediction has fails and writes nothing} -body {
        set result [run inside.sc.json signoff none.pending -at {iload 350uA}]
        list [dict get $result status] [dict get $result message] [leftovers [dict get $result dir]]
    } -result {1 {lull::compare: -at iload=350uA matches no prediction, whose iload is one of -350u, 350u} {}}

    test compare-8.2 {an -at name that no prediction has fails and writes nothing} -body {
        set result [run inside.sc.json signoff none.pending -at {vdd 3.3}]
        list [dict get $result status] [dict get $result message] [leftovers [dict get $result dir]]
    } -result {1 {lull::compare: -at vdd matches no prediction, which are at iload=-350u, iload=350u} {}}

    test compare-8.3 {figures that select no prediction fail and write nothing} -body {
        set result [run past.sc.json signoff none.pending -figures droop]
        list [dict get $result status] [dict get $result message] [leftovers [dict get $result dir]]
    } -match glob -result {1 {lull::compare: -figures droop and -at - select no prediction of *past.sc.json} {}}

    test compare-8.4 {a predictions file with the area alone fails on every figure the sign-off measures} -body {
        set result [run area_only.sc.json signoff none.pending -config [file join $cases config midlevel.toml]]
        list [dict get $result status] [dict get $result message] [llength [linesOf $result missing]] \
                [lindex [linesOf $result missing] 0]
    } -result {1 {lull::compare: 14 figures are missing} 14 {missing droop tt_3v3_27c iload=350u: no prediction, measured by the sign-off (a pending row cannot excuse a missing figure)}}

    test compare-8.5 {predictions at one corner of two fail on the other} -body {
        set result [run inside.sc.json signoff none.pending -config [file join $cases config midlevel.toml]]
        set lines [linesOf $result missing]
        list [dict get $result status] [dict get $result message] [llength $lines] \
                [llength [lsearch -all $lines "missing ripple ss_3v0_125c *"]] \
                [llength [lsearch -all $lines "missing efficiency * iload=-350u*"]]
    } -result {1 {lull::compare: 10 figures are missing} 10 2 0}

    test compare-8.6 {-figures and -at narrow what the sign-off asks for} -body {
        set result [run inside.sc.json signoff none.pending -config [file join $cases config midlevel.toml] \
                -figures ripple -at {iload 350u}]
        list [dict get $result status] [dict get $result message] [linesOf $result missing]
    } -result {1 {lull::compare: 1 figure is missing} {{missing ripple ss_3v0_125c iload=350u: no prediction, measured by the sign-off (a pending row cannot excuse a missing figure)}}}

    test compare-8.7 {a prediction the sign-off asks for fails though its corner is listed, and the row is stale} -body {
        set result [run inside.sc.json signoff ss_ripple.pending -config [file join $cases config midlevel.toml] \
                -figures ripple -at {iload 350u}]
        list [dict get $result status] [dict get $result message] [linesOf $result missing] [linesOf $result stale]
    } -result {1 {lull::compare: 1 figure is missing, and 1 corner of a pending row is stale} {{missing ripple ss_3v0_125c iload=350u: no prediction, measured by the sign-off (a pending row cannot excuse a missing figure)}} {{stale pending row project:compare:ripple:ss_3v0_125c:iload=350u: nothing misses under ripple ss_3v0_125c iload=350u, remove it from the row}}}

    test compare-8.8 {a row narrowed to its corners asks for those alone, through an include} -body {
        set result [run inside.sc.json signoff none.pending -config [file join $cases config tt_only.toml]]
        list [dict get $result status] [dict get $result message] [linesOf $result missing]
    } -match glob -result {1 {lull::compare: 4 figures are missing} {{missing deviation tt_3v3_27c iload=350u: *} {missing deviation tt_3v3_27c iload=-350u: *} {missing efficiency tt_3v3_27c iload=350u: *} {missing efficiency tt_3v3_27c iload=-350u: *}}}

    foreach {name file pattern} {
        absent          absent.toml          {lull::compare: the sign-off configuration *absent.toml does not exist}
        garbled         garbled.toml         {lull::compare: line 7 of *garbled.toml cannot be read: at = ?iload = ??350u?,}
        unnamed-corner  unnamed_corner.toml  {lull::compare: a corner of *unnamed_corner.toml has no name}
        unnamed-spec    unnamed_spec.toml    {lull::compare: a spec row of *unnamed_spec.toml has no name or figure}
        figureless-spec figureless_spec.toml {lull::compare: a spec row of *figureless_spec.toml has no name or figure}
    } {
        test compare-8.$name "the sign-off configuration $file fails and writes nothing" -body {
            set result [run inside.sc.json signoff none.pending -config [file join $cases config $file]]
            list [dict get $result status] [string match $pattern [dict get $result message]] \
                    [dict get $result message] [leftovers [dict get $result dir]]
        } -match glob -result {1 1 * {}}
    }

    # Remove the output folders
    for {set index 1} {$index <= $serial} {incr index} {
        file delete -force [file join [temporaryDirectory] compare-$index]
    }
    cleanupTests
}
namespace delete ::compare::test
