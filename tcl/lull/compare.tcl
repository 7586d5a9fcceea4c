# Predictions against measurements

package require json

namespace eval lull::compare {
    namespace path ::lull
    variable prefix project:compare:
    variable reports {}
}

# Read a JSON object from a file
#
# json2dict ignores text after the closing brace, and the validating pattern
# of tcllib passes stray brackets, so both the pattern and a parse of every
# value in the text must find exactly one object.
proc lull::compare::ReadJson {path what} {
    if {![file isfile $path]} {
        return -code error "lull::compare: the $what $path does not exist"
    }
    set text [ReadFile $path]
    if {[string index [string trimleft $text] 0] ne "\{"
            || ![json::validate $text]
            || [catch {json::many-json2dict $text} values]
            || [llength $values] != 1} {
        return -code error "lull::compare: the $what $path is not a JSON object"
    }
    return [lindex $values 0]
}

# Accept a plain finite number
proc lull::compare::IsNumber {value} {
    return [expr {[string is double -strict $value] && abs($value) < Inf}]
}

# Read and check the predictions of lull::sc
proc lull::compare::ReadPredictions {path} {
    if {![file isfile $path]} {
        return -code error "lull::compare: the predictions file $path does not exist, run lull::sc first"
    }
    set data [ReadJson $path "predictions file"]
    if {![dict exists $data predictions]} {
        return -code error "lull::compare: $path has no predictions list"
    }
    set entries [dict get $data predictions]
    if {[catch {llength $entries}]} {
        return -code error "lull::compare: the predictions of $path are not a list"
    }
    if {[llength $entries] == 0} {
        return -code error "lull::compare: $path holds no prediction"
    }

    set predictions {}
    set places {}
    set index 0
    foreach entry $entries {
        incr index
        set label "prediction $index of $path"
        if {[catch {dict size $entry}]} {
            return -code error "lull::compare: $label is not an object"
        }
        foreach key {figure measure corner at value unit} {
            if {![dict exists $entry $key]} {
                return -code error "lull::compare: $label has no $key"
            }
            set $key [dict get $entry $key]
        }

        # Check each field, keeping folder separators out of the run paths
        if {![regexp {^[^\s:]+$} $figure]} {
            return -code error "lull::compare: $label has the figure name '$figure'"
        }
        if {![regexp {^([^\s./]+)\.([^\s/]+)$} $measure -> bench name]} {
            return -code error "lull::compare: $label has the measure '$measure', expected BENCH.NAME"
        }
        if {![regexp {^[^\s/]*$} $corner]} {
            return -code error "lull::compare: $label has the corner '$corner'"
        }
        if {[catch {dict size $at}]} {
            return -code error "lull::compare: $label has an at entry that is not an object"
        }
        dict for {key setting} $at {
            if {![regexp {^[^\s/]+$} $key] || ![regexp {^[^\s/]+$} $setting]} {
                return -code error "lull::compare: $label has the at entry '$key: $setting'"
            }
        }
        if {![IsNumber $value]} {
            return -code error "lull::compare: $label has the value '$value', not a number"
        }

        # Refuse a second prediction of the same row
        set place [Place $figure $corner $at]
        if {$place in $places} {
            return -code error "lull::compare: $path predicts $place twice"
        }
        lappend places $place
        lappend predictions [dict create figure $figure measure $measure \
                bench $bench name $name corner $corner at $at \
                value [expr {double($value)}] unit $unit]
    }
    return $predictions
}

# Figure, corner and load conditions as one text
proc lull::compare::Place {figure corner at} {
    set text "$figure [expr {$corner eq "" ? "-" : $corner}]"
    if {[dict size $at] > 0} {
        append text " [AtText $at]"
    }
    return $text
}

proc lull::compare::AtText {at} {
    if {[dict size $at] == 0} {
        return -
    }
    set settings {}
    dict for {key setting} $at {
        lappend settings $key=$setting
    }
    return [join [lsort $settings] ,]
}

# Figures, corners and settings that the sign-off configuration measures
#
# A figure of lull::sc is needed at every corner and setting of each spec
# row of its measure. A figure without a row of its own (the droop) is
# needed wherever a row of its bench runs. Returns a list of dicts of
# figure, measure, corner and at.
proc lull::compare::Required {path figures only} {
    if {[catch {config::Read $path} tables]} {
        return -code error "lull::compare: $tables"
    }
    set corners {}
    set rows {}
    foreach table $tables {
        lassign $table kind keys
        if {$kind eq "corner"} {
            if {![dict exists $keys name]} {
                return -code error "lull::compare: a corner of $path has no name"
            }
            lappend corners [dict get $keys name]
        } elseif {$kind eq "spec"} {
            if {![dict exists $keys name] || ![dict exists $keys figure]} {
                return -code error "lull::compare: a spec row of $path has no name or figure"
            }
            lappend rows $keys
        }
    }

    set required {}
    foreach {figure measure} $::lull::sc::measures {
        if {$figures ne "all" && $figure ni $figures} {
            continue
        }
        set bench [lindex [split $measure .] 0]
        set own [lmap row $rows {expr {[dict get $row figure] eq $measure ? $row : [continue]}}]
        if {[llength $own] == 0} {
            set own [lmap row $rows {
                expr {[string first $bench. [dict get $row figure]] == 0 ? $row : [continue]}
            }]
        }
        foreach row $own {
            set rowCorners [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
            set settings [expr {[dict exists $row at] ? [dict get $row at] : {}}]
            foreach corner $rowCorners {
                foreach setting [Combinations $settings] {
                    set item [dict create figure $figure measure $measure corner $corner at $setting]
                    if {[Within $setting $only] && $item ni $required} {
                        lappend required $item
                    }
                }
            }
        }
    }
    return $required
}

# 1 when the settings hold every name and value of -at
proc lull::compare::Within {at only} {
    dict for {key setting} $only {
        if {![dict exists $at $key] || [dict get $at $key] ne $setting} {
            return 0
        }
    }
    return 1
}

# Every combination of the values of an at table, as dicts
proc lull::compare::Combinations {settings} {
    set combinations [list [dict create]]
    dict for {key values} $settings {
        set next {}
        foreach combination $combinations {
            foreach value $values {
                lappend next [dict replace $combination $key $value]
            }
        }
        set combinations $next
    }
    return $combinations
}

# Settings of the predictions as text, for an error
proc lull::compare::Settings {predictions} {
    set texts {}
    foreach prediction $predictions {
        lappend texts [AtText [dict get $prediction at]]
    }
    return [join [lsort -unique $texts] {, }]
}

# Folder name of a bench run
proc lull::compare::Where {corner at} {
    set where $corner
    dict for {key setting} $at {
        append where _${key}_$setting
    }
    return $where
}

# Last value of NAME = NUMBER in a log, or an empty list without such a line
proc lull::compare::LogFigure {path name} {
    set text [ReadFile $path]
    regsub -all {[][{}()*+?.\\^$|]} $name {\\&} pattern
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$pattern\\s*=(.*)\$" $line -> value]} {
            set found [list [string trim $value]]
        }
    }
    if {[llength $found] == 1 && ![IsNumber [lindex $found 0]]} {
        return -code error "lull::compare: $path gives $name = [lindex $found 0], not a number"
    }
    return $found
}

# Measured value of a bench figure
#
# Returns a dict of value, samples and source, or only source when the
# figure was not measured.
proc lull::compare::BenchFigure {folder prediction} {
    dict with prediction {}
    set benchFolder [file join $folder spec $bench]
    set where [Where $corner $at]
    set plain [file join $benchFolder $where run.log]

    # Find the mismatch samples of this run
    set head ${where}_sample_
    set samples {}
    foreach sample [glob -nocomplain -types d -tails -directory $benchFolder *] {
        set number [string range $sample [string length $head] end]
        if {[string first $head $sample] == 0 && [string is digit -strict $number]} {
            lappend samples [list $number $sample]
        }
    }
    set samples [lsort -integer -index 0 $samples]
    if {[llength $samples] == 0} {
        if {![file isfile $plain]} {
            return [dict create source $plain]
        }
        set found [LogFigure $plain $name]
        if {[llength $found] == 0} {
            return [dict create source $plain]
        }
        return [dict create value [expr {double([lindex $found 0])}] samples 0 source $plain]
    }

    # Average the samples, which must all give the figure or all lack it
    set values {}
    set lacking {}
    foreach sample $samples {
        set log [file join $benchFolder [lindex $sample 1] run.log]
        if {![file isfile $log]} {
            lappend lacking "$log does not exist"
            continue
        }
        set found [LogFigure $log $name]
        if {[llength $found] == 0} {
            lappend lacking "$log gives no $name"
        } else {
            lappend values [lindex $found 0]
        }
    }
    if {[llength $values] == 0} {
        return [dict create source [file join $benchFolder [lindex $samples 0 1] run.log]]
    }
    if {[llength $lacking] > 0} {
        return -code error "lull::compare: [lindex $lacking 0] while\
                [Count [llength $values] {other sample} {other samples}] of $where\
                [expr {[llength $values] == 1 ? "gives" : "give"}] it"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [dict create value [expr {$sum / [llength $values]}] \
            samples [llength $values] source [file join $benchFolder ${where}_sample_*]]
}

# Figures of the sign-off report, read once per call
proc lull::compare::ReportFigures {folder} {
    variable reports
    set path [file join $folder report.json]
    if {[dict exists $reports $path]} {
        return [dict get $reports $path]
    }
    if {![file exists $path]} {
        dict set reports $path {}
        return {}
    }
    set data [ReadJson $path "sign-off report"]
    if {![dict exists $data figures] || [catch {dict size [dict get $data figures]}]} {
        return -code error "lull::compare: the sign-off report $path has no figures object"
    }
    set figures [list figures [dict get $data figures]]
    dict set reports $path $figures
    return $figures
}

# Measured value of a figure of the whole cell
proc lull::compare::ReportFigure {folder prediction} {
    set path [file join $folder report.json]
    set report [ReportFigures $folder]
    set measure [dict get $prediction measure]
    if {![dict exists $report figures $measure]} {
        return [dict create source $path]
    }
    set value [dict get $report figures $measure]
    if {$value eq "null"} {
        return [dict create source $path]
    }
    if {![IsNumber $value]} {
        return -code error "lull::compare: the sign-off report $path gives $measure = $value, not a number"
    }
    return [dict create value [expr {double($value)}] samples 0 source $path]
}

# Read the rows of the pending list that belong to lull::compare
#
# Each row names one figure, the corners it excuses and the bench settings
# of the predictions it excuses, as project:compare:FIGURE:CORNER,CORNER or
# project:compare:FIGURE:CORNER,CORNER:NAME=VALUE,NAME=VALUE, with - as the
# corner of a figure of the whole cell, so that a row excuses nothing else.
# Patterns are refused.
proc lull::compare::ReadPending {path} {
    variable prefix
    if {![file isfile $path]} {
        return -code error "lull::compare: the pending list $path does not exist"
    }
    set lines [split [ReadFile $path] \n]

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {[string first $prefix $key] != 0} {
            continue
        }
        set where "line $number of $path lists $key"
        if {![regexp {^\S+\s+\S} $line]} {
            return -code error "lull::compare: $where without a reason"
        }
        set rest [string range $key [string length $prefix] end]
        if {[regexp {[][*?\\]} $rest]} {
            return -code error "lull::compare: $where, a pattern; name the figure and its corners"
        }
        set parts [split $rest :]
        if {[llength $parts] < 2} {
            return -code error "lull::compare: $where, which names no corner (project:compare:FIGURE:CORNER,CORNER)"
        }
        if {[llength $parts] > 3} {
            return -code error "lull::compare: $where, which has more parts than figure, corners and settings"
        }
        lassign $parts figure cornerText settingText
        set corners [split $cornerText ,]
        if {$figure eq ""} {
            return -code error "lull::compare: $where, which names no figure"
        }
        if {[llength $corners] == 0 || "" in $corners
                || [llength $corners] != [llength [lsort -unique $corners]]} {
            return -code error "lull::compare: $where, whose corners are empty or repeated"
        }
        set at [dict create]
        if {[llength $parts] == 3} {
            foreach setting [split $settingText ,] {
                if {![regexp {^([^=\s]+)=([^=\s]+)$} $setting -> name value] || [dict exists $at $name]} {
                    return -code error "lull::compare: $where, whose settings are not NAME=VALUE, each once"
                }
                dict set at $name $value
            }
        }
        foreach corner $corners {
            lappend rows [dict create key $key figure $figure corner $corner at $at used 0]
        }
    }
    return $rows
}

# Key of the pending row over a figure, corner and settings
#
# The row is marked as used, so that only the corners it excuses in vain
# are called stale.
proc lull::compare::Listed {rowsName figure corner at} {
    upvar 1 $rowsName rows
    if {$corner eq ""} {
        set corner -
    }
    set key {}
    set index 0
    foreach row $rows {
        if {[dict get $row figure] eq $figure && [dict get $row corner] eq $corner
                && [AtText [dict get $row at]] eq [AtText $at]} {
            lset rows $index [dict replace $row used 1]
            if {$key eq ""} {
                set key [dict get $row key]
            }
        }
        incr index
    }
    return $key
}

# Value and unit as printed
proc lull::compare::Quantity {value unit} {
    return [string trimright "[format %.4g $value] $unit"]
}

proc lull::compare::ErrorText {error} {
    if {$error eq "undefined"} {
        return undefined
    }
    return [format "%+.1f %%" $error]
}

proc lull::compare::ListedText {key pending} {
    if {$key eq ""} {
        return " (not listed in $pending)"
    }
    return " (listed as $key)"
}

proc lull::compare::MissLine {row pending} {
    dict with row {}
    return [format "miss %s: predicted %s, measured %s, error %s%s" \
            [Place $figure $corner $at] [Quantity $predicted $unit] \
            [Quantity $measured $unit] [ErrorText $error] [ListedText $listed $pending]]
}

proc lull::compare::MissingLine {item} {
    dict with item {}
    return "missing [Place $figure $corner $at]: $reason (a pending row cannot excuse a missing figure)"
}

proc lull::compare::PrintTable {rows} {
    set table [list {corner figure at predicted measured unit error {}}]
    foreach row $rows {
        dict with row {}
        lappend table [list [expr {$corner eq "" ? "-" : $corner}] $figure [AtText $at] \
                [format %.4g $predicted] [format %.4g $measured] $unit [ErrorText $error] \
                [expr {$samples > 0 ? "samples $samples" : ""}]]
    }

    # Size each column to its widest entry
    set widths {}
    foreach column {0 1 2 3 4 5 6} {
        set width 0
        foreach line $table {
            set width [expr {max($width, [string length [lindex $line $column]])}]
        }
        lappend widths $width
    }
    foreach line $table {
        lassign $line corner figure at predicted measured unit error note
        lassign $widths w0 w1 w2 w3 w4 w5 w6
        puts [string trimright [format "  %-*s  %-*s  %-*s  %*s  %*s  %-*s  %*s  %s" \
                $w0 $corner $w1 $figure $w2 $at $w3 $predicted $w4 $measured \
                $w5 $unit $w6 $error $note]]
    }
}

proc lull::compare::Json {options rows worst misses missing stale status} {
    dict with options {}
    set rowItems {}
    foreach row $rows {
        lappend rowItems [RowJson $row]
    }
    set missItems {}
    foreach row $misses {
        lappend missItems [RowJson $row]
    }
    set missingItems {}
    foreach item $missing {
        dict with item {}
        lappend missingItems [json::write object \
                figure [json::write string $figure] \
                measure [expr {$measure eq "" ? "null" : [json::write string $measure]}] \
                corner [json::write string $corner] \
                at [AtJson $at] \
                reason [json::write string $reason] \
                source [expr {$source eq "" ? "null" : [json::write string $source]}] \
                listed null]
    }
    set worstJson null
    if {[dict size $worst] > 0} {
        dict with worst {}
        set worstJson [json::write object \
                figure [json::write string $figure] \
                corner [json::write string $corner] \
                at [AtJson $at] \
                error_pct [format %.15g $error]]
    }
    set staleItems {}
    foreach item $stale {
        lassign $item key figure corner settings
        lappend staleItems [json::write object key [json::write string $key] \
                figure [json::write string $figure] corner [json::write string $corner] \
                at [AtJson $settings]]
    }
    return "[json::write object \
            command [json::write string lull::compare] \
            predicted [json::write string $predicted] \
            measured [json::write string $measured] \
            pending [json::write string $pending] \
            limit_pct [format %.15g $limit] \
            rows [json::write array {*}$rowItems] \
            worst $worstJson \
            misses [json::write array {*}$missItems] \
            missing [json::write array {*}$missingItems] \
            stale [json::write array {*}$staleItems] \
            status [json::write string $status]]\n"
}

proc lull::compare::RowJson {row} {
    dict with row {}
    return [json::write object \
            figure [json::write string $figure] \
            measure [json::write string $measure] \
            corner [json::write string $corner] \
            at [AtJson $at] \
            predicted [format %.15g $predicted] \
            measured [format %.15g $measured] \
            unit [json::write string $unit] \
            error_pct [expr {$error eq "undefined" ? "null" : [format %.15g $error]}] \
            samples $samples \
            source [json::write string $source] \
            miss [expr {$miss ? "true" : "false"}] \
            listed [expr {$listed eq "" ? "null" : [json::write string $listed]}]]
}

proc lull::compare::AtJson {at} {
    set items {}
    dict for {key setting} $at {
        lappend items $key [json::write string $setting]
    }
    return [json::write object {*}$items]
}

# Count of things as words
proc lull::compare::Count {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

proc lull::compare {args} {
    set options [Options lull::compare $args {
        -predicted {text build/lull/sc.json}
        -measured  {text build/signoff/lull}
        -pending   {text signoff/pending}
        -config    {text signoff/lull.toml}
        -figures   {text all}
        -at        {text {}}
        -limit     {number 20}
        -dir       {text build/lull}
    }]
    dict with options {}
    if {!($limit > 0.0 && $limit < 100.0)} {
        return -code error "lull::compare: -limit must lie between 0 and 100 %, got $limit"
    }
    if {[catch {llength $figures}] || [llength $figures] == 0} {
        return -code error "lull::compare: -figures must be all or a list of figure names, got '$figures'"
    }
    if {[catch {dict size $at}]} {
        return -code error "lull::compare: -at must be a list of names and values, got '$at'"
    }
    if {![file isdirectory $measured]} {
        return -code error "lull::compare: the measurement folder $measured does not exist, run signoff first"
    }

    # Read the inputs before anything is printed
    set predictions [compare::ReadPredictions $predicted]
    set pendingRows [compare::ReadPending $pending]
    set known {}
    foreach prediction $predictions {
        if {[dict get $prediction figure] ni $known} {
            lappend known [dict get $prediction figure]
        }
    }
    if {$figures eq "all"} {
        set selected $known
    } else {
        set selected {}
        foreach name $figures {
            if {$name ni $selected} {
                lappend selected $name
            }
        }
    }

    # Every -at setting must match a prediction
    dict for {key setting} $at {
        set values {}
        foreach prediction $predictions {
            if {[dict exists $prediction at $key]} {
                lappend values [dict get $prediction at $key]
            }
        }
        if {[llength $values] == 0} {
            return -code error "lull::compare: -at $key matches no prediction, which are at [compare::Settings $predictions]"
        }
        if {$setting ni $values} {
            return -code error "lull::compare: -at $key=$setting matches no prediction, whose $key is one of [join [lsort -unique $values] {, }]"
        }
    }

    # Pair each prediction with its measurement, leaving out other loads
    set compare::reports {}
    set rows {}
    set missing {}
    set only $at
    set chosen 0
    foreach prediction $predictions {
        dict update prediction figure figure measure measure corner corner at at \
                value value unit unit {}
        if {$figure ni $selected} {
            continue
        }
        if {![compare::Within $at $only]} {
            continue
        }
        incr chosen
        if {$corner eq ""} {
            set found [compare::ReportFigure $measured $prediction]
        } else {
            set found [compare::BenchFigure $measured $prediction]
        }
        if {![dict exists $found value]} {
            lappend missing [dict create figure $figure measure $measure corner $corner \
                    at $at reason "no measurement" source [dict get $found source] listed {}]
            continue
        }
        set measuredValue [dict get $found value]
        if {$measuredValue == 0.0} {
            set error undefined
        } else {
            set error [expr {100.0 * ($value - $measuredValue) / abs($measuredValue)}]
        }
        lappend rows [dict create figure $figure measure $measure corner $corner at $at \
                predicted $value measured $measuredValue unit $unit error $error \
                samples [dict get $found samples] source [dict get $found source] \
                miss 0 listed {}]
    }
    # Figures that the sign-off measures but the predictions lack
    set places [lmap prediction $predictions {
        compare::Place [dict get $prediction figure] [dict get $prediction corner] [dict get $prediction at]
    }]
    foreach item [compare::Required $config $figures $only] {
        if {[compare::Place [dict get $item figure] [dict get $item corner] [dict get $item at]] ni $places} {
            lappend missing [dict replace $item reason "no prediction, measured by the sign-off" \
                    source $predicted listed {}]
        }
    }

    if {$chosen == 0} {
        return -code error "lull::compare: -figures [join $figures { }] and -at [compare::AtText $only] select no prediction of $predicted"
    }
    foreach name $selected {
        if {$name ni $known} {
            lappend missing [dict create figure $name measure {} corner {} at {} \
                    reason "no prediction" source $predicted listed {}]
        }
    }

    # Judge each row against the limit and find the worst error
    #
    # An error that lands on the limit may carry rounding residue of a few
    # ulps, which must not turn an exact 20 % into a miss.
    set worst {}
    set misses {}
    set index 0
    foreach row $rows {
        set error [dict get $row error]
        if {$error eq "undefined" || abs($error) > $limit * (1.0 + 1e-12)} {
            dict set row miss 1
            dict set row listed [compare::Listed pendingRows [dict get $row figure] \
                    [dict get $row corner] [dict get $row at]]
            lset rows $index $row
            lappend misses $row
        }
        if {$error ne "undefined" && ([dict size $worst] == 0 || abs($error) > abs([dict get $worst error]))} {
            set worst [dict filter $row key figure corner at error]
        }
        incr index
    }

    # Find the stale corners of rows
    #
    # A pending row excuses a miss only, never a missing figure, because a
    # figure that was not predicted or not measured has no known error. A row
    # of a figure of this call, missing ones included, that excuses no miss
    # is stale, unless -at left out the settings that it names.
    set judged $selected
    foreach item $missing {
        if {[dict get $item figure] ni $judged} {
            lappend judged [dict get $item figure]
        }
    }
    set stale {}
    foreach row $pendingRows {
        if {[dict get $row used] || [dict get $row figure] ni $judged} {
            continue
        }
        if {[compare::Within [dict get $row at] $only]} {
            lappend stale [list [dict get $row key] [dict get $row figure] [dict get $row corner] [dict get $row at]]
        }
    }

    # Print the table and the verdicts
    puts [format "lull::compare  %s against %s, limit %g %%" $predicted $measured $limit]
    if {[llength $rows] > 0} {
        compare::PrintTable $rows
    }
    if {[dict size $worst] > 0} {
        puts [format "worst error: %s, %s" \
                [compare::Place [dict get $worst figure] [dict get $worst corner] [dict get $worst at]] \
                [compare::ErrorText [dict get $worst error]]]
    } else {
        puts "worst error: none"
    }
    set unlistedMisses 0
    foreach row $misses {
        puts [compare::MissLine $row $pending]
        if {[dict get $row listed] eq ""} {
            incr unlistedMisses
        }
    }
    if {[llength $misses] == 0} {
        puts "no misses"
    }
    foreach item $missing {
        puts [compare::MissingLine $item]
    }
    if {[llength $missing] == 0} {
        puts "nothing missing"
    }
    foreach item $stale {
        lassign $item key figure corner settings
        puts "stale pending row $key: nothing misses under [compare::Place $figure $corner $settings], remove it from the row"
    }

    # Write the result and give the verdict
    set failed [expr {$unlistedMisses + [llength $missing] + [llength $stale] > 0}]
    WriteFile [file join $dir compare.json] [compare::Json $options $rows $worst \
            $misses $missing $stale [expr {$failed ? "fail" : "pass"}]]
    if {$failed} {
        set reasons {}
        if {$unlistedMisses > 0} {
            lappend reasons "[compare::Count $unlistedMisses {miss is} {misses are}] not listed in $pending"
        }
        if {[llength $missing] > 0} {
            lappend reasons "[compare::Count [llength $missing] {figure is} {figures are}] missing"
        }
        if {[llength $stale] > 0} {
            lappend reasons "[compare::Count [llength $stale] {corner of a pending row is} {corners of pending rows are}] stale"
        }
        if {[llength $reasons] > 1} {
            lset reasons end "and [lindex $reasons end]"
        }
        return -code error "lull::compare: [join $reasons {, }]"
    }
    return [dict create rows $rows worst $worst misses $misses missing $missing]
}
