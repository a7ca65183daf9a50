# -----------------------------------------------------------------------------
# logic.tcl : logic bench and reset test in Icarus
# -----------------------------------------------------------------------------

set root [pwd]
set test [lindex $argv 0]
if {$test ni {bench reset}} {
    puts stderr "logic: usage: tclsh benches/logic.tcl bench|reset"
    exit 2
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

proc run {log args} {
    if {[catch {exec {*}$args >$log 2>@1} message]} {
        puts [string trimright [read_text $log]]
        puts stderr "logic: [lindex $args 0] failed"
        exit 1
    }
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# ------------------------------------------------------------------ reset ---

if {$test eq "reset"} {
    set image [file join $dir reset_test]
    run [file join $dir compile.log] iverilog -g2012 -Wall -o $image \
        [file join $root benches reset_test.sv] [file join $root rtl adc_correct.sv]
    run [file join $dir reset_test.log] vvp -n $image
    foreach line [split [string trimright [read_text [file join $dir reset_test.log]]] "\n"] {
        if {![string match {*\$finish called*} $line]} {
            puts $line
        }
    }
    exit 0
}

# ---------------------------------------------------------------- offsets ---

# The second case moves every stage's comparator thresholds by up to 0.12 V,
# inside the 0.1875 V redundancy, so the decisions take patterns that the
# ideal converter never makes and the correction must still add them.
set offsets {
    1 { 0.12  -0.09}   2 {-0.11   0.10}   3 { 0.07   0.12}   4 {-0.12  -0.05}
    5 { 0.10  -0.12}   6 {-0.06   0.08}   7 { 0.12   0.11}   8 {-0.10  -0.11}
}

set ideal [file join $root tests cases model_ideal.params]
set text [read_text $ideal]
foreach {stage pair} $offsets {
    foreach side {hi lo} value $pair {
        set pattern "(?n)^stage${stage}_offset_${side}\\s*=.*$"
        if {![regsub $pattern $text "stage${stage}_offset_${side} = $value" text]} {
            puts stderr "logic: $ideal has no stage${stage}_offset_${side}"
            exit 1
        }
    }
}
set file [open [file join $dir model_offsets.params] w]
puts -nonewline $file $text
close $file

# ------------------------------------------------------------------ bench ---

set image [file join $dir logic_bench]
run [file join $dir compile.log] iverilog -g2012 -Wall -o $image \
    [file join $root benches logic_bench.sv] [file join $root model adc_model.sv] \
    [file join $root rtl adc_correct.sv]

# Both cases add into one pair of figures
set failures 0
set vectors  0
foreach params [list $ideal [file join $dir model_offsets.params]] {
    set case [file rootname [file tail $params]]
    set log [file join $dir $case.log]
    run $log vvp -n $image +model_params=$params +model_noise=0
    set text [read_text $log]
    if {![regexp -line {^failures = ([0-9]+)$} $text -> case_failures]
        || ![regexp -line {^vectors = ([0-9]+)$} $text -> case_vectors]} {
        puts [string trimright $text]
        puts stderr "logic: $log holds no failures and vectors"
        exit 1
    }
    foreach line [split [string trimright $text] "\n"] {
        if {![regexp {^(failures|vectors) = |\$finish called} $line]} {
            puts $line
        }
    }
    puts "logic: $case, $case_vectors conversions, $case_failures failed"
    incr failures $case_failures
    incr vectors  $case_vectors
}

puts "failures = $failures"
puts "vectors = $vectors"
