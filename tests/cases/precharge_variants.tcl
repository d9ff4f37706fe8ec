# Write the precharge switch stand-ins that the bench tests simulate

set here [file dirname [info script]]

# Ideal switches from a node just below or above VDD onto F and ST, closed
# while PRE_B is low, and leakage as currents from VDD into each node that
# flow while PRE_B is below VDD + 0.25 V, so that the conversion bench's
# reference copy, whose PRE_B rises to VDD + 0.5 V, does not leak
proc variant {name args} {
    global here
    set o [dict merge {-f_offset 0 -st_offset 0 -f_leak 0 -st_leak 0} $args]
    set text [list "* Precharge stand-in $name, written by precharge_variants.tcl" \
        ".subckt hm_precharge F ST PRE_B PRE VDD" \
        "Vnear_f VDD NEAR_F [dict get $o -f_offset]" \
        "Vnear_st VDD NEAR_ST [dict get $o -st_offset]" \
        "Sf NEAR_F F VDD PRE_B closed" \
        "Sst NEAR_ST ST VDD PRE_B closed" \
        "Bleak_f VDD F I = [dict get $o -f_leak] * (v(PRE_B) < v(VDD) + 0.25 ? 1 : 0)" \
        "Bleak_st VDD ST I = [dict get $o -st_leak] * (v(PRE_B) < v(VDD) + 0.25 ? 1 : 0)" \
        ".model closed sw vt=0.6 vh=0.01 ron=1k roff=1e18" \
        ".ends"]
    set handle [open [file join $here precharge_$name.spice] w]
    puts $handle [join $text \n]
    close $handle
}

# Settling: a switch of 1 kohm settles fully within the pulse, so each node
# ends at its offset from VDD. The larger offset sits on F or on ST, and one
# node ends above VDD.
variant settle_past_f -f_offset 10.3u -st_offset 9.7u
variant settle_inside_f -f_offset 9.7u -st_offset 9u
variant settle_past_st -f_offset 9.7u -st_offset 10.3u
variant settle_inside_st -f_offset 9u -st_offset 9.7u
variant settle_past_above -f_offset 9u -st_offset -10.3u

# Leakage: a common part of 30 pA per pF cancels. Leakage into F alone
# shortens T_st, and into ST alone lengthens it; tests/test_precharge.tcl
# gives each case's shift by hand. 30.2 pA into F and 118.5 pA into ST move
# the factor by 1.03%, just past the limit, and 28.3 pA and 111.2 pA by
# 0.97%, just inside it.
variant leak_common -f_leak 30p -st_leak 120p
variant leak_past_f -f_leak 30.2p
variant leak_inside_f -f_leak 28.3p
variant leak_past_st -st_leak 118.5p
variant leak_inside_st -st_leak 111.2p

# A netlist cut off in the middle of a line
set handle [open [file join $here precharge_garbled.spice] w]
puts $handle [join {
    "* Precharge stand-in garbled, written by precharge_variants.tcl"
    ".subckt hm_precharge F ST PRE_B PRE VDD"
    "Vnear_f VDD NEAR_F 0"
    "Sf NEAR_F F VDD"
} \n]
close $handle

# Leakage into ST above I_st, so that V_st never falls through V_f
variant leak_stuck -st_leak 20n
