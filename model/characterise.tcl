# -----------------------------------------------------------------------------
# characterise.tcl : block characterisation and runs of the converter model
# -----------------------------------------------------------------------------

set model_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $model_root measure wave.tcl]
source [file join $model_root measure noise.tcl]
source [file join $model_root measure ratio.tcl]
source [file join $model_root model fit.tcl]
source [file join $model_root measure dynamic.tcl]

namespace eval model {
    variable root $::model_root
    variable stages 8

    # Stage-one levels in units of VDD/2 after the warm-up: signs mostly
    # alternate, and levels cover all three decision regions, so that gain,
    # packets, memory and compression separate in the fit.
    variable levels {0.92 -0.55 0.15 -0.88 -0.95 0.62 0.78 -0.12 0.30}
    variable warmup 2
    variable steps  125
    variable solver {.option klu}

    # Comparator trip search: first step, steps and clock period
    variable trip_step   0.04
    variable trip_cycles 10
    variable trip_period 20e-9
}

# ------------------------------------------------------------------ ngspice ---

# Run one deck in its own folder and stop on any error the log shows
proc model::spice {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.cir]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b $name.cir" > $log 2>@1} message]} {
        error "model: ngspice failed on $deck: $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|singular|Timestep too small|aborted).*$} $output line]} {
        error "model: ngspice reported in $log: $line"
    }
    return $log
}

proc model::head {title header netlist} {
    variable root
    return [join [list "* $title" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root spice stage.spice]" \
        ".include [file join $root spice backend.spice]"] \n]
}

# ------------------------------------------------------------- capacitors ---

# MIM devices of stage_core as {name net net} and its plain capacitors as
# {net net farads}
proc model::core_capacitors {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set mim {}
    set plain {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "stage_core"}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} { set inside 0 }
        if {!$inside || [llength $words] < 4} continue
        set name [lindex $words 0]
        if {[string match x* $name] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            lappend mim [lrange $words 0 2]
        } elseif {[string match c* $name]} {
            lappend plain [list [lindex $words 1] [lindex $words 2] [ratio::number [lindex $words 3]]]
        }
    }
    if {[llength $mim] == 0} {
        error "model: $netlist holds no MIM device in stage_core"
    }
    return [list $mim $plain]
}

# Print lines for every MIM device of the cores at the instance paths
proc model::capacitor_prints {mim paths file} {
    set lines {}
    foreach path $paths {
        foreach device $mim {
            lappend lines "print @c.$path.[lindex $device 0].c1\[capacitance\] >> $file"
        }
    }
    return [join $lines \n]
}

# Capacitance of every MIM device of one core from the printed values
proc model::printed_capacitors {file path} {
    if {![file readable $file]} {
        error "model: cannot read $file"
    }
    set channel [open $file]
    set values {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^@c\.(\S+)\.c1\[capacitance\]\s*=\s*(\S+)\s*$} $line -> device value]} {
            if {![string is double -strict $value] || $value <= 0.0} {
                close $channel
                error "model: $file gives $device a capacitance of '$value'"
            }
            dict set values $device $value
        }
    }
    close $channel
    set prefix "$path."
    set found {}
    dict for {device value} $values {
        if {[string first $prefix $device] == 0} {
            dict set found [string range $device [string length $prefix] end] $value
        }
    }
    if {[dict size $found] == 0} {
        error "model: $file holds no capacitance under $path"
    }
    return $found
}

# Cs/Cf, (C - 3/4 C)/Cf and the threshold networks' C2/C1 of one core from
# its own MIM values and the extracted plain capacitors, averaged over the
# two sides.  The MIM models carry mismatch, one draw per device.
proc model::core_ratios {mim plain values} {
    set capacitors $plain
    foreach device $mim {
        lassign $device name one two
        if {![dict exists $values $name]} {
            error "model: no printed capacitance for MIM device $name"
        }
        lappend capacitors [list $one $two [dict get $values $name]]
    }
    set gain 0.0
    set packet 0.0
    foreach side {p n} {
        lassign [ratio::side $capacitors $side] sampling feedback whole part
        set gain [expr {$gain + $sampling / $feedback / 2.0}]
        set packet [expr {$packet + ($whole - $part) / $feedback / 2.0}]
    }
    # Feedback factor: Cf over everything on the summing node, which S4 joins
    # to the top plates.  Gate capacitance of the input pair is not in the
    # netlist, so the factor reads a little high.
    set feedback 0.0
    foreach side {p n} output {outn outp} {
        set node [list sum_$side amp_in$side top_$side]
        set total 0.0
        foreach capacitor $capacitors {
            lassign $capacitor one two value
            if {([lsearch -exact $node $one] >= 0) != ([lsearch -exact $node $two] >= 0)} {
                set total [expr {$total + $value}]
            }
        }
        set feedback [expr {$feedback + [ratio::between $capacitors sum_$side $output] / $total / 2.0}]
    }
    set result [dict create gain $gain packet $packet feedback $feedback]
    foreach network {hi lo} {
        set sum 0.0
        foreach side {p n} input {vinp vinn} {
            set coupled [ratio::between $capacitors ${network}_$side $input]
            set reference [ratio::between $capacitors ${network}_$side threshold]
            if {$coupled <= 0.0 || $reference <= 0.0} {
                error "model: threshold network ${network}_$side has no input or threshold capacitor"
            }
            set sum [expr {$sum + $reference / $coupled / 2.0}]
        }
        dict set result network_$network $sum
    }
    return $result
}

# Every stage's capacitor ratios from one deck of eight grounded cores
proc model::stage_ratios {folder header netlist} {
    variable stages
    lassign [model::core_capacitors $netlist] mim plain
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp -line {^\.subckt\s+stage_core\s+(.*)$} $text -> ports]} {
        error "model: $netlist has no .subckt stage_core"
    }
    set grounded [lrepeat [llength [regexp -all -inline {\S+} $ports]] 0]
    set lines [list [model::head "model capacitor draws" $header $netlist]]
    set paths {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines "xcore$stage $grounded stage_core"
        lappend paths xcore$stage
    }
    lappend lines ".control" "set num_threads=1" "op" \
        [model::capacitor_prints $mim $paths capacitors.txt] ".endc" ".end"
    file delete [file join $folder capacitors.txt]
    model::spice $folder capacitors [join $lines \n]
    set result {}
    foreach path $paths {
        lappend result [model::core_ratios $mim $plain \
            [model::printed_capacitors [file join $folder capacitors.txt] $path]]
    }
    return $result
}

# ------------------------------------------------------ stage-one transient ---

# Stage one loaded by stage two, with the back end on stage two's output,
# clockgen, bias and an opamp-reset driver.  Returns the waveform table.
proc model::transient {folder header netlist vdd vgnd1 narrow period inputs} {
    variable warmup
    lassign [model::core_capacitors $netlist] mim plain

    # Level for each conversion, changed 20 ns after its falling edge while
    # the driver holds vgnd1
    set points [list 0 0]
    set previous 0.0
    set index 0
    foreach level [concat [lrepeat $warmup 0.0] $inputs] {
        set change [expr {$index * $period + 20e-9}]
        lappend points [format %.4e $change] $previous [format %.4e [expr {$change + 1e-9}]] $level
        set previous $level
        incr index
    }
    set stop [expr {($warmup + [llength $inputs] + 1.6) * $period}]
    # At most 1 ns a step: finer steps at 12 MS/s nearly doubled the run
    set step [format %.4e [expr {max(1e-9, $period / $model::steps)}]]

    set probes {
        s3 xs1.s3 s3next xs2.s3 vinp vinp vinn vinn topp xs1.top_p topn xs1.top_n
        o1p o1p o1n o1n top2p xs2.top_p top2n xs2.top_n t1 t1 t0 t0 u1 u1 u0 u0
        hip xs1.hi_p hin xs1.hi_n lop xs1.lo_p lon xs1.lo_n clock1 xs1.cmp_clk
        o2p o2p o2n o2n c2p xbe.c2_p c2n xbe.c2_n c1p xbe.c1_p c1n xbe.c1_n
        c0p xbe.c0_p c0n xbe.c0_n clockbe xbe.cmp_clk
    }
    set saves {}
    set lets {}
    dict for {column net} $probes {
        lappend saves v($net)
        lappend lets "let $column = v($net)"
    }

    set text [model::head "model stage-one transient" $header $netlist]
    append text "
.param narrow = $narrow
.param period = $period

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref vgnd1_source 0 {vgnd1}
rref vgnd1_source vgnd1 100
iref vdd ibias 10u
vnarrow narrow_source 0 {narrow * vdd}
rnarrow narrow_source narrow 1k

* clock through 50 ohm with 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} {period / 2} 0.5n 0.5n {period / 2 - 0.5n} {period})
rclk clk_source clk 50

* input level in units of VDD/2
vlevel level 0 pwl([join $points])

* opamp-reset driver
bdrvp drvp 0 v = {vgnd1} + ({vdd} / 2 + v(level) * {vdd} / 4 - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
bdrvn drvn 0 v = {vgnd1} + ({vdd} / 2 - v(level) * {vdd} / 4 - {vgnd1}) * 0.5 * (1 + tanh(20 * (v(trk) - {vdd} / 2)))
rdrvp drvp vinp 200
rdrvn drvn vinn 200

* clock generator, bias, stage one, stage two and the back end
xclock clk ph_aa ph_a ph_ba ph_b trk vdd vss clockgen
xbias ibias narrow ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
xs1 vinp vinn o1p o1n t1 t0 ph_aa ph_a ph_ba ph_b ib1 vgnd1 vdd vss stage
xs2 o1n o1p o2p o2n u1 u0 ph_ba ph_b ph_aa ph_a ib2 vgnd1 vdd vss stage
xbe o2n o2p t9_2 t9_1 t9_0 ph_aa ph_a ph_ba ph_b vgnd1 vdd vss backend

* the rest of stage three's input, estimated
cload3p o2p 0 1.2p
cload3n o2n 0 1.2p

* unused bias outputs into diodes like a stage's
vsink3 vdd ib3 0.8
vsink4 vdd ib4 0.8
vsink5 vdd ib5 0.8
vsink6 vdd ib6 0.8
vsink7 vdd ib7 0.8
vsink8 vdd ib8 0.8

$model::solver
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $saves]
tran $step [format %.4e $stop]
[join $lets \n]
wrdata transient.txt [dict keys $probes]
[model::capacitor_prints $mim {xs1.xcore xs2.xcore} capacitors.txt]
.endc
.end"
    file delete [file join $folder capacitors.txt]
    model::spice $folder transient $text
    set ratios {}
    foreach path {xs1.xcore xs2.xcore} {
        lappend ratios [model::core_ratios $mim $plain \
            [model::printed_capacitors [file join $folder capacitors.txt] $path]]
    }
    return [list [wave::read [file join $folder transient.txt]] $ratios]
}

# Conversions of the transient from the last warm-up one: the input held
# on stage one's Cs as its S3 opens, the residue held on stage two's Cs as its S3
# opens, the decision, the previous input, each threshold network's
# differential at its comparator's latching edge, and the back end's input
# held on its own sampling edge with its three network differentials and
# stage two's decision.
proc model::conversions {table vdd count} {
    variable warmup
    set times [wave::column $table time]
    set half [expr {$vdd / 2.0}]
    set instants [wave::crossings $times [wave::column $table s3] $half fall]
    set ends [wave::crossings $times [wave::column $table s3next] $half fall]
    set latches [wave::crossings $times [wave::column $table clock1] $half fall]
    set latches_be [wave::crossings $times [wave::column $table clockbe] $half fall]
    if {[llength $instants] < $warmup + $count + 1} {
        error "model: [llength $instants] stage-one samples, expected [expr {$warmup + $count + 1}]"
    }
    set period [expr {([lindex $instants end] - [lindex $instants 0]) / ([llength $instants] - 1)}]
    set held [wave::held $table $instants]

    set rows {}
    for {set index [expr {$warmup - 1}]} {$index < $warmup + $count} {incr index} {
        set instant [lindex $instants $index]
        set end [model::next_after $ends $instant $period]
        set latch [model::next_after $latches [expr {$instant - 0.25 * $period}] $period]
        lassign [wave::sample $times [wave::column $table topp] [list $end]] top_p
        lassign [wave::sample $times [wave::column $table topn] [list $end]] top_n
        lassign [wave::sample $times [wave::column $table top2p] [list $end]] top2_p
        lassign [wave::sample $times [wave::column $table top2n] [list $end]] top2_n
        lassign [wave::sample $times [wave::column $table o1p] [list $end]] o1_p
        lassign [wave::sample $times [wave::column $table o1n] [list $end]] o1_n
        lassign [wave::sample $times [wave::column $table t1] [list $end]] upper
        lassign [wave::sample $times [wave::column $table t0] [list $end]] lower
        set residue [expr {($o1_n - $top2_p) - ($o1_p - $top2_n)}]
        set decision [expr {($upper > $half) + ($lower > $half) - 1}]
        set networks {}
        foreach name {hi lo} {
            lassign [wave::sample $times [wave::column $table ${name}p] [list $latch]] plus
            lassign [wave::sample $times [wave::column $table ${name}n] [list $latch]] minus
            dict set networks $name [list [expr {$plus - $minus}] [expr {($plus + $minus) / 2.0}]]
        }

        # Back end: stage two's residue sampled on the falling edge after
        set sample_be [model::next_after $instants $end $period]
        set latch_be [model::next_after $latches_be [expr {$sample_be - 0.25 * $period}] $period]
        lassign [wave::sample $times [wave::column $table o2p] [list $sample_be]] o2_p
        lassign [wave::sample $times [wave::column $table o2n] [list $sample_be]] o2_n
        set backend_input [expr {$o2_n - $o2_p}]
        lassign [wave::sample $times [wave::column $table u1] [list $sample_be]] upper
        lassign [wave::sample $times [wave::column $table u0] [list $sample_be]] lower
        set decision_two [expr {($upper > $half) + ($lower > $half) - 1}]
        foreach name {c2 c1 c0} {
            lassign [wave::sample $times [wave::column $table ${name}p] [list $latch_be]] plus
            lassign [wave::sample $times [wave::column $table ${name}n] [list $latch_be]] minus
            dict set networks $name [list [expr {$plus - $minus}] [expr {($plus + $minus) / 2.0}]]
        }

        lappend rows [dict create input [lindex $held $index] previous [lindex $held [expr {$index - 1}]] \
            residue $residue decision $decision networks $networks backend_input $backend_input \
            decision_two $decision_two]
    }
    return $rows
}

# First instant in the sorted list after time and within one period of it
proc model::next_after {instants time period} {
    foreach instant $instants {
        if {$instant > $time} {
            if {$instant - $time > $period} break
            return $instant
        }
    }
    error "model: no edge within a period after [format %.4g $time] s"
}

# ------------------------------------------------------------- comparators ---

# Trip point of every comparator, standalone, at its own input common mode,
# by a successive-approximation search: while the clock is high after each
# decision, a behavioural integrator moves the differential input by a step
# that halves every cycle, down when q is high (inp above the trip).
# Returns the trips in the order of levels.
proc model::comparator_trips {folder header netlist vdd levels} {
    variable trip_step
    variable trip_cycles
    variable trip_period
    set stop [expr {($trip_cycles + 1) * $trip_period}]
    set window [expr {$trip_period / 2.0 - 4e-9}]
    set half [expr {$vdd / 2.0}]
    set lines [list [model::head "model comparator trips" $header $netlist]]
    lappend lines "vdd vdd 0 {vdd}" "vss vss 0 0" \
        "vclk clk 0 pulse({vdd} 0 [expr {$trip_period / 2}] 0.2n 0.2n [expr {$trip_period / 2 - 0.2e-9}] $trip_period)" \
        "bphase phase 0 v = time - $trip_period * floor(time / $trip_period)" \
        "bgate gate 0 v = u(time - $trip_period) * u(v(phase) - 2n) * u([expr {2e-9 + $window}] - v(phase))" \
        "bsize size 0 v = [expr {$trip_step / $window}] * pow(0.5, floor(time / $trip_period) - 1)"
    set saves {}
    set columns {}
    set index 0
    foreach level $levels {
        incr index
        lappend lines "cint$index d$index 0 1" \
            "bint$index 0 d$index i = v(gate) * v(size) * (v(q$index) > $half ? -1 : 1)" \
            "bp$index p$index 0 v = $level + v(d$index) / 2" \
            "bn$index n$index 0 v = $level - v(d$index) / 2" \
            "xc$index p$index n$index clk q$index qb$index up$index down$index vdd vss comparator" \
            "cq$index q$index 0 5f" "cqb$index qb$index 0 5f" "cup$index up$index 0 5f" "cdown$index down$index 0 5f"
        lappend saves v(d$index)
        lappend columns d$index
    }
    set lets {}
    foreach column $columns save $saves { lappend lets "let $column = $save" }
    lappend lines ".ic [join [lmap column $columns {string cat "v($column)=0"}]]" \
        ".option method = gear" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $saves]" "tran 0.2n $stop" {*}$lets "wrdata trips.txt [join $columns]" ".endc" ".end"
    model::spice $folder comparators [join $lines \n]

    # The search ends within its last step of the trip; a trip at the edge
    # of its reach means the input never crossed it.
    set table [wave::read [file join $folder trips.txt]]
    set reach [expr {2.0 * $trip_step * (1.0 - pow(0.5, $trip_cycles))}]
    set trips {}
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        set trip [lindex [wave::column $table d$index] end]
        if {abs($trip) > 0.95 * $reach} {
            error "model: comparator $index found no trip within +-[format %.0f [expr {1e3 * $reach}]] mV"
        }
        lappend trips $trip
    }
    return $trips
}

# ------------------------------------------------------------------ noise ---

# The noise bench's own deck in the run folder, with stage one's MIM draws
# and the closed-loop gain at 1 kHz added to its control block.  Returns the
# input-referred noise in volts and the static gain with its Cs/Cf.
proc model::noise {folder header netlist narrow} {
    variable root
    lassign [model::core_capacitors $netlist] mim plain
    set channel [open [file join $root benches noise.sp]]
    set bench [read $channel]
    close $channel
    set bench [join [lrange [split $bench \n] 1 end] \n]
    set bench [string map [list ".include spice/stage.spice" ".param narrow = $narrow"] $bench]
    set added "ac lin 1 1e3 1e3
let static_gain = mag(v(o1p) - v(o1n))
let opamp_gain = mag(v(o1p) - v(o1n)) / mag(v(xs1.inp) - v(xs1.inn))
echo \"static_gain \$&static_gain\" > static_gain.txt
echo \"opamp_gain \$&opamp_gain\" >> static_gain.txt
[model::capacitor_prints $mim {xs1.xcore} capacitors.txt]
.endc"
    set last [string last ".endc" $bench]
    if {$last < 0} {
        error "model: benches/noise.sp has no control block"
    }
    set bench [string replace $bench $last [expr {$last + 4}] $added]

    # The deck holds the summing nodes through inductors, so its DC loop is
    # open and a mismatch draw's opamp offset rails the outputs.  It runs
    # without mismatch, which moves neither the noise nor the loop gain.
    file mkdir $folder
    set channel [open $header]
    set text [read $channel]
    close $channel
    if {![regsub -line {^\.param MC_MM_SWITCH=\S+} $text {.param MC_MM_SWITCH=0} text]} {
        error "model: $header sets no MC_MM_SWITCH"
    }
    set nominal [file join $folder header_nominal.spice]
    set channel [open $nominal w]
    puts -nonewline $channel $text
    close $channel

    file delete [file join $folder capacitors.txt]
    model::spice $folder noise "[model::head "model noise and static gain" $nominal $netlist]\n$bench"

    set values [noise::values [file join $folder noise_values.txt] {kelvin unit_cap output_rms}]
    set gains [noise::values [file join $folder static_gain.txt] {static_gain opamp_gain}]

    # Units and parasitic estimate as in the noise bench's post script
    dict with values {}
    set scale [expr {$unit_cap / 0.151e-12}]
    set figures [noise::figures $kelvin $output_rms 2.0 \
        [expr {8 * $unit_cap}] [expr {4 * $unit_cap}] [expr {4 * $unit_cap}] [expr {3 * $unit_cap}] \
        [expr {0.25e-12 * $scale}]]
    set ratios [model::core_ratios $mim $plain \
        [model::printed_capacitors [file join $folder capacitors.txt] xs1.xcore]]
    return [dict create noise [expr {1e-6 * [dict get $figures input_noise_uv]}] \
        static_gain [dict get $gains static_gain] loop_gain [expr {[dict get $gains opamp_gain] * [dict get $ratios feedback]}] \
        ratio [dict get $ratios gain]]
}

# ---------------------------------------------------------- stage residues ---

# Residue rows of stage one on the driver's input and of stage two on stage
# one's residue, from one stage-one transient.  Stage one's rows keep the
# threshold networks and the back end's input.  Returns {first second drawn}.
proc model::stage_residues {folder header netlist vdd vgnd1 narrow period} {
    variable levels
    lassign [model::transient $folder $header $netlist $vdd $vgnd1 $narrow $period $levels] table drawn
    set rows [model::conversions $table $vdd [llength $levels]]
    set first [lrange $rows 1 end]
    set second {}
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        lappend second [dict create input [dict get $row residue] previous [dict get $previous residue] \
            residue [dict get $row backend_input] decision [dict get $row decision_two]]
    }
    return [list $first $second $drawn]
}

# ---------------------------------------------------------- characterise ---

# Parameters of one mode and clock period.  Stage one is fitted on the
# driver's input.  Stage two is fitted on stage one's residue, whose opamp
# resets to gnd1 while stage two amplifies, and its dynamic figures
# (settling, memory, compression, residue offset) stand for stages two to
# eight, which have the same core, bias and kind of source.  Each stage's
# own capacitor draws scale its gain, packets and threshold networks, and
# stage one's noise holds for every stage.  Returns {parameters figures
# shared}, where shared carries the draws that the modes of one run share.
proc model::characterise {folder header netlist vdd vgnd1 narrow period {shared {}}} {
    variable stages
    file mkdir $folder

    # Draws that every mode shares, made once per run
    if {![dict exists $shared stages]} {
        dict set shared stages [model::stage_ratios [file join $folder capacitors] $header $netlist]
    }
    lassign [model::stage_residues [file join $folder transient] $header $netlist $vdd $vgnd1 $narrow $period] \
        first_rows second_rows drawn
    set noise_key noise_$narrow
    if {![dict exists $shared $noise_key]} {
        dict set shared $noise_key [model::noise [file join $folder noise] $header $netlist $narrow]
    }
    set noise [dict get $shared $noise_key]

    # Residue fits of stage one and of stage two
    set fit_one [fit::residue $first_rows $vdd]
    set fit_two [fit::residue $second_rows $vdd]

    # The static gain is read without mismatch, so each transient stage's
    # own capacitor draw moves it by its change of Cs/Cf.  The ideal ratio
    # is what that gain and the loop gain imply.
    set loop_gain [dict get $noise loop_gain]
    if {$loop_gain <= 1.0} {
        error "model: loop gain [format %.3g $loop_gain] of stage one"
    }
    set dynamic {}
    foreach fit [list $fit_one $fit_two] ratios $drawn {
        set static_gain [expr {[dict get $noise static_gain] * [dict get $ratios gain] / [dict get $noise ratio]}]
        lappend dynamic [dict create fit $fit ratios $ratios \
            ratio [expr {$static_gain * (1.0 + 1.0 / $loop_gain)}] \
            settle [expr {1.0 - [dict get $fit gain] / $static_gain}]]
    }

    # Threshold networks of stage one and the back end
    set networks {}
    foreach name {hi lo c2 c1 c0} {
        set inputs_seen {}
        set differences {}
        set modes {}
        foreach row $first_rows {
            lappend inputs_seen [dict get $row [expr {[string match c* $name] ? "backend_input" : "input"}]]
            lassign [dict get $row networks $name] difference level
            lappend differences $difference
            lappend modes $level
        }
        lassign [fit::line $inputs_seen $differences] slope intercept
        if {abs($slope) < 0.01} {
            error "model: threshold network $name barely follows its input (slope $slope)"
        }
        dict set networks $name [dict create slope $slope zero [expr {-$intercept / $slope}] \
            level [expr {[tcl::mathop::+ {*}$modes] / double([llength $modes])}]]
    }

    # Comparator trips, one draw per comparator, at the common modes seen
    if {![dict exists $shared trips]} {
        set levels_cm {}
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lappend levels_cm [dict get $networks hi level] [dict get $networks lo level]
        }
        foreach name {c2 c1 c0} { lappend levels_cm [dict get $networks $name level] }
        dict set shared trips [model::comparator_trips [file join $folder comparators] $header $netlist $vdd $levels_cm]
    }
    set trips [dict get $shared trips]

    # Parameters
    set parameters [dict create vdd $vdd]
    set reference [lindex [dict get $shared stages] 0]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set source [lindex $dynamic [expr {$stage == 1 ? 0 : 1}]]
        set fit [dict get $source fit]
        set own_draw [dict get $source ratios]
        if {$stage <= 2} {
            set gain_scale 1.0
            set packet_scale 1.0
        } else {
            set own [lindex [dict get $shared stages] [expr {$stage - 1}]]
            set gain_scale [expr {[dict get $own gain] / [dict get $own_draw gain]}]
            set packet_scale [expr {[dict get $own packet] / [dict get $own_draw packet]}]
        }
        if {$stage == 1} {
            set hi_scale 1.0
            set lo_scale 1.0
        } else {
            set own [lindex [dict get $shared stages] [expr {$stage - 1}]]
            set hi_scale [expr {[dict get $own network_hi] / [dict get $reference network_hi]}]
            set lo_scale [expr {[dict get $own network_lo] / [dict get $reference network_lo]}]
        }
        set trip_hi [lindex $trips [expr {2 * $stage - 2}]]
        set trip_lo [lindex $trips [expr {2 * $stage - 1}]]
        dict set parameters stage${stage}_ratio          [expr {[dict get $source ratio] * $gain_scale}]
        dict set parameters stage${stage}_loop_gain      $loop_gain
        dict set parameters stage${stage}_settle         [dict get $source settle]
        dict set parameters stage${stage}_dac_pos        [expr {[dict get $fit dac_pos] * $packet_scale}]
        dict set parameters stage${stage}_dac_neg        [expr {[dict get $fit dac_neg] * $packet_scale}]
        dict set parameters stage${stage}_threshold_hi   [expr {[dict get $networks hi zero] * $hi_scale}]
        dict set parameters stage${stage}_offset_hi      [expr {$trip_hi / [dict get $networks hi slope]}]
        dict set parameters stage${stage}_threshold_lo   [expr {[dict get $networks lo zero] * $lo_scale}]
        dict set parameters stage${stage}_offset_lo      [expr {$trip_lo / [dict get $networks lo slope]}]
        dict set parameters stage${stage}_memory         [dict get $fit memory]
        dict set parameters stage${stage}_compression    [dict get $fit compression]
        dict set parameters stage${stage}_residue_offset [dict get $fit offset]
        dict set parameters stage${stage}_noise          [dict get $noise noise]
    }
    foreach name {c2 c1 c0} index {2 1 0} trip [lrange $trips end-2 end] {
        dict set parameters backend_threshold_$index [dict get $networks $name zero]
        dict set parameters backend_offset_$index [expr {$trip / [dict get $networks $name slope]}]
    }

    # Figures in LSB at each stage's own input, full scale
    set figures [dict create loop_gain_db [expr {20.0 * log10($loop_gain)}] noise_uv [expr {1e6 * [dict get $noise noise]}]]
    foreach source $dynamic label {stage1 stage2} {
        set scaled [dynamic::figures [dict get $source fit] $vdd]
        dict set figures ${label}_gain_error_pct  [dict get $scaled gain_error_pct]
        dict set figures ${label}_settle_pct      [expr {100.0 * [dict get $source settle]}]
        foreach name {memory_lsb compression_lsb fit_residual_lsb} {
            dict set figures ${label}_$name [dict get $scaled $name]
        }
    }
    dict set figures threshold_hi_mv [expr {1e3 * ([dict get $parameters stage1_threshold_hi] + [dict get $parameters stage1_offset_hi])}]
    dict set figures threshold_lo_mv [expr {1e3 * ([dict get $parameters stage1_threshold_lo] + [dict get $parameters stage1_offset_lo])}]
    return [list $parameters $figures $shared]
}

# ------------------------------------------------------------- parameters ---

proc model::write_parameters {path parameters title} {
    set channel [open $path w]
    puts $channel "# $title"
    dict for {name value} $parameters {
        puts $channel [format "%-26s = %.9g" $name $value]
    }
    close $channel
    return $path
}

# -------------------------------------------------------------- model run ---

# Codes of the model for a list of differential inputs, one per conversion
proc model::run {folder parameters inputs period {noise 1} {seed 1}} {
    variable root
    file mkdir $folder
    set binary [file join $folder model_run.vvp]
    if {![file exists $binary]} {
        if {[catch {exec iverilog -g2012 -o $binary [file join $root model adc_model.sv] \
                [file join $root model model_run.sv] [file join $root rtl adc_correct.sv]} message]} {
            error "model: iverilog failed: $message"
        }
    }
    set input_path [file join $folder inputs.txt]
    set code_path [file join $folder codes.txt]
    set channel [open $input_path w]
    foreach value $inputs { puts $channel [format %.9g $value] }
    close $channel
    file delete $code_path
    if {[catch {exec vvp -n $binary +model_params=$parameters +inputs=$input_path +codes=$code_path \
            +period_ns=[expr {$period * 1e9}] +model_noise=$noise +model_seed=$seed} message]} {
        error "model: model run failed: $message"
    }
    set channel [open $code_path]
    set codes {}
    while {[gets $channel line] >= 0} {
        if {![string is integer -strict $line]} {
            close $channel
            error "model: $code_path holds '$line'"
        }
        lappend codes $line
    }
    close $channel
    if {[llength $codes] != [llength $inputs]} {
        error "model: [llength $codes] codes for [llength $inputs] inputs"
    }
    return $codes
}

# Model codes, noise off, for inputs held on stage one's Cs in a transistor
# run at the same corner, mode (fast or narrow) and clock period
proc model::codes {dir header netlist vdd vgnd1 mode period inputs} {
    switch -- $mode {
        fast - 0 { set narrow 0 }
        narrow - 1 { set narrow 1 }
        default { error "model: mode '$mode' is neither fast nor narrow" }
    }
    set folder [file join $dir model]
    lassign [model::characterise $folder $header $netlist $vdd $vgnd1 $narrow $period] parameters figures
    set path [model::write_parameters [file join $folder model.params] $parameters \
        "model parameters at [format %.4g [expr {$period * 1e9}]] ns, narrow = $narrow"]
    return [model::run [file join $folder run] $path $inputs $period 0]
}
