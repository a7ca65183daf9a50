# -----------------------------------------------------------------------------
# test_noise.tcl : kT/C sums and the noise total against hand values
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure noise.tcl]

set cases [file join [file dirname [info script]] cases]

# Hand values at 85 C with Cs 1.2 pF, C 0.6 pF, 3/4 C 0.45 pF, Cp 0.25 pF:
# 2 kT = 9.8895e-21 J, S3 term 9.8895e-21 x 2.5e-12 / 1.44e-24 = 1.7169e-8 V^2
# (131.03 uV), S5 term 9.8895e-21 x 0.6e-12 / 1.44e-24 = 4.1206e-9 V^2 (64.19 uV)
set kelvin 358.15
check::near "S3 sampling term" [expr {1e6 * sqrt([noise::sampling $kelvin 1.2e-12 0.6e-12 0.45e-12 0.25e-12])}] 131.03 0.05
check::near "S5 reset term" [expr {1e6 * sqrt([noise::reset $kelvin 1.2e-12 0.6e-12])}] 64.19 0.05

# Opamp term: 174 uV at the output over a gain of 2 is 87 uV at the input
set figures [noise::figures $kelvin 174e-6 2.0 1.2e-12 0.6e-12 0.6e-12 0.45e-12 0.25e-12]
check::near "opamp term referred to the input" [dict get $figures opamp_noise_uv] 87.0 0.01
check::near "total of three terms" [dict get $figures input_noise_uv] [expr {sqrt(87.0**2 + 131.03**2 + 64.19**2)}] 0.1

# Hotter or larger Cs moves the sum the right way
check::above "hotter is noisier" [noise::sampling 400.0 1.2e-12 0.6e-12 0.45e-12 0.25e-12] [noise::sampling 300.0 1.2e-12 0.6e-12 0.45e-12 0.25e-12]
check::below "larger Cs is quieter" [noise::reset 300.0 2.4e-12 0.6e-12] [noise::reset 300.0 1.2e-12 0.6e-12]

# Value files
set values [noise::values [file join $cases noise_good.txt] {output_rms unit_cap}]
check::near "reads the output noise" [dict get $values output_rms] 1.74e-4 1e-12
check::fails "missing value fails" {noise::values [file join $cases noise_good.txt] {output_rms kelvin}} "*has no kelvin*"
check::fails "garbled value fails" {noise::values [file join $cases noise_garbled.txt] {output_rms}} "*non-number*"
check::fails "missing file fails" {noise::values [file join $cases no_such_file.txt] {output_rms}} "*cannot read*"

# Device ranking: xm7's own sources and xr2's body and head are summed in
# squares, so xr2 (300 uV) ranks between xm7 (320 uV) and xm5 (280 uV).
foreach order {good reversed} {
    set ranking [noise::contributors [file join $cases noise_devices_$order.txt]]
    check::near "four devices, $order order" [llength $ranking] 8 0
    foreach {rank device rms} {0 xs1.xcore.xopamp.xm7 3.2e-4 1 xs1.xcore.xopamp.xr2 3.0e-4
                               2 xs1.xcore.xopamp.xm5 2.8e-4 3 xs1.xcore.xopamp.xm15 1.0e-4} {
        check::record "rank [expr {$rank + 1}] is $device, $order order" \
            [string equal [lindex $ranking [expr {2 * $rank}]] $device] "got [lrange $ranking 0 7]"
        check::near "$device output noise, $order order" [lindex $ranking [expr {2 * $rank + 1}]] $rms 1e-9
    }
}
check::fails "garbled device value fails" {noise::contributors [file join $cases noise_devices_garbled.txt]} "*non-number*"
check::fails "devices short of the total fail" {noise::contributors [file join $cases noise_devices_short.txt]} "*add up*"
check::fails "value file is no device list" {noise::contributors [file join $cases noise_good.txt]} "*no onoise_total*"
check::fails "missing device list fails" {noise::contributors [file join $cases no_such_file.txt]} "*cannot read*"
