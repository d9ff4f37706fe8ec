# Write the comparator and mirror noise stand-ins that the bench tests simulate

set here [file dirname [info script]]
set pi [expr {acos(-1)}]

# Write one subcircuit to prefix_name.spice
proc write {prefix name title cell ports lines} {
    global here
    set text [list "* $title $name, written by comparator_variants.tcl" \
        ".subckt $cell $ports" {*}$lines ".ends"]
    set handle [open [file join $here ${prefix}_$name.spice] w]
    puts $handle [join $text \n]
    close $handle
}

# Write an ideal comparator: a tanh of V_f - V_st, 300 uV wide and centred on
# the trip point, then 1 Mohm and 1 pF on CMP. The tanh is wide enough for the
# ramp's 100 ns steps to resolve it. The RC lets V_st run on by 2.2 mV after
# the frame's sink stops at CMP = VDD / 2, so CMP still rises fully.
proc comparator {name args} {
    set options [dict merge {
        -trip 15m
        -difference "v(INP) - v(INN)"
        -output {"Rout DECIDE CMP 1Meg"}
        -supply {"Isupply VDD VSS 500n"}
        -extra {}
    } $args]
    set trip [dict get $options -trip]
    set difference [dict get $options -difference]
    write comparator $name "Comparator stand-in" hm_comparator "INP INN CMP IBIAS VDD VSS" [list \
        "Rbias IBIAS VSS 100k" \
        "Bdecide DECIDE VSS V = v(VDD) * (0.5 + 0.5 * tanh(($difference - ($trip)) / 300u))" \
        {*}[dict get $options -output] \
        "Cout CMP VSS 1p" \
        {*}[dict get $options -supply] \
        {*}[dict get $options -extra]]
}

# Offset of V_f from the common mode VDD - 0.2 V
set shift "(v(INP) - v(VDD) + 0.2)"

# Trip point of 15 mV, delay of 1 us ln 2, no input load
comparator ideal

# Input capacitors, and a supply current of 400 nA not crossed, 500 nA crossed
comparator loaded \
    -supply {"Bsupply VDD VSS I = 400n + 100n * v(CMP) / v(VDD)"} \
    -extra {"Cinp INP VSS 61f" "Cinn INN VSS 244f"}

# Trip points just past and just inside 0
comparator trip_past -trip -0.2m
comparator trip_inside -trip 0.2m

# Delays just past and just inside 10 us: tau ln 2 with tau = R x 1 pF
comparator delay_past -output [list "Rout DECIDE CMP [format %.6gMeg [expr {10.2 / log(2)}]]"]
comparator delay_inside -output [list "Rout DECIDE CMP [format %.6gMeg [expr {9.8 / log(2)}]]"]

# Supply currents just past and just inside 600 nA
comparator current_past -supply {"Isupply VDD VSS 605n"}
comparator current_inside -supply {"Isupply VDD VSS 595n"}

# Trip points of 10, 15, 18.5 mV and 20, 15, 11.5 mV over the common modes
comparator trip_rising -trip "15m + 20m * $shift"
comparator trip_falling -trip "15m - 20m * $shift"

# Delays of 2, 4, 5.4 us and 6, 4, 2.6 us: a resistor that follows V_f
set resistance [format %.6g [expr {4e-6 / log(2) / 1e-12}]]
foreach {name sign} {delay_rising + delay_falling -} {
    comparator $name -output [list \
        "Bout DECIDE CMP I = (v(DECIDE) - v(CMP)) / ($resistance * (1 $sign 2 * $shift))"]
}

# Wrong sense: rising on V_st above V_f, and rising either way
comparator swapped -difference "v(INN) - v(INP)"
comparator magnitude -difference "abs(v(INP) - v(INN))"

# No decision with V_f within 50 mV of VDD, as with an input pair out of headroom
comparator headroom -difference "v(INP) - v(INN) - (v(INP) > v(VDD) - 50m ? 1 : 0)"

# Frame loading: 10 fF on V_f and 40 fF on V_st, 1% of C_f and of C_st
comparator cinp10 -extra {"Cinp INP VSS 10f"}
comparator cinn40 -extra {"Cinn INN VSS 40f"}

# Input loads that move the factor just past and just inside 0.5% either way
comparator cinp_past -extra {"Cinp INP VSS 5.1f"}
comparator cinp_inside -extra {"Cinp INP VSS 4.9f"}
comparator cinn_past -extra {"Cinn INN VSS 20.4f"}
comparator cinn_inside -extra {"Cinn INN VSS 19.6f"}

# Broken comparators: never rising, stuck high, and 100 Mohm x 1 pF slow, which
# rises in the trip search but not within the ramp
write comparator never "Comparator stand-in" hm_comparator "INP INN CMP IBIAS VDD VSS" {
    "Rbias IBIAS VSS 100k"
    "Rcmp CMP VSS 1Meg"
}
write comparator stuck "Comparator stand-in" hm_comparator "INP INN CMP IBIAS VDD VSS" {
    "Rbias IBIAS VSS 100k"
    "Bcmp CMP VSS V = v(VDD)"
}
comparator slow -output {"Rout DECIDE CMP 100Meg"}

# A netlist cut off in the middle of a line
set handle [open [file join $here comparator_garbled.spice] w]
puts $handle [join {
    "* Comparator stand-in garbled, written by comparator_variants.tcl"
    ".subckt hm_comparator INP INN CMP IBIAS VDD VSS"
    "Rbias IBIAS VSS 100k"
    "Bdecide DECIDE VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(INP) - v(INN"
} \n]
close $handle

# A first stage of transconductance gm, a noiseless load conductance and a pole
# capacitor on out1, balanced at 15 mV, so its gain is gm / 1 nS and its
# unity-gain frequency gm / (2 pi C). INN reaches it through a noisy resistor.
# G elements carry no noise, and a VCCS across its own terminals is a
# noiseless conductance. An optional resistor in series with out1 adds noise
# that the falling gain lifts at the input.
proc first_stage {name gm bandwidth {series {}} {input 1Meg}} {
    global pi
    set lines [list \
        "Rbias IBIAS VSS 100k" \
        "Rcmp CMP VSS 1Meg" \
        "Vld ld VSS 0.6" \
        "Voffset INP plus 15m" \
        "Rin INN gate $input" \
        "Gstage ld pole plus gate $gm" \
        "Gload pole ld pole ld 1n" \
        "Cpole pole ld [format %.6g [expr {$gm / (2 * $pi * $bandwidth)}]]"]
    if {$series eq ""} {
        lappend lines "Ebuffer out1 ld pole ld 1"
    } else {
        lappend lines "Ebuffer buffered ld pole ld 1" "Rseries buffered out1 $series"
    }
    write comparator_noise $name "Comparator noise stand-in" hm_comparator \
        "INP INN CMP IBIAS VDD VSS" $lines
}

# A gain of 1000 to 200 kHz with 1 Mohm at INN, a gain of 1000 to 50 kHz with
# 1 Mohm more in series with out1, a gain of 0.5, and a gain of 1000 to 1 GHz
first_stage wide 1e-6 200e3
first_stage narrow 1e-6 50e3 1Meg
first_stage nogain 0.5e-9 200e3
first_stage unbounded 1e-6 1e9

# The wide stage with the input resistor that gives 0.73 mV and 0.71 mV over
# its 200 kHz, either side of the 0.72 mV limit
first_stage past 1e-6 200e3 {} 160.8Meg
first_stage inside 1e-6 200e3 {} 152.1Meg

# Mirror outputs of 1 Gohm and 250 Mohm to VSS
write mirror_noise resistors "Mirror noise stand-in" hm_mirror "IBIAS ST F VSS" {
    "Rbias IBIAS VSS 10Meg"
    "Rst ST VSS 1G"
    "Rf F VSS 250Meg"
}
set handle [open [file join $here mirror_noise_garbled.spice] w]
puts $handle [join {
    "* Mirror noise stand-in garbled, written by comparator_variants.tcl"
    ".subckt hm_mirror IBIAS ST F VSS"
    "Rbias IBIAS VSS 10Meg"
    "Rst ST"
} \n]
close $handle
