set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root cellgen magic stdcell.tcl]
if {![info exists order_file]} { set order_file [file join $here th22_1.order] }
if {![info exists build]} { set build [file join $root build] }

stdcell::begin th22_1 8
stdcell::read_order $order_file

# slots: X hold, B set, A set, A hold, B hold, output
stdcell::rows {0.475 0.95 1.45 2.0 2.575 3.15} {0.26 0.69 {} 1.70 2.29 2.80 3.395}

# hold nodes hn and hp
stdcell::contacts n 0 0.335 0.505
stdcell::contacts p 0 2.14 2.31
stdcell::contacts n 4 0.335 0.505
stdcell::contacts p 4 2.14 2.31

# z, one strip through the middle of the cell
stdcell::contacts n 1 0.335 0.505
stdcell::contacts p 1 2.14 2.31
stdcell::rect locali 0.605 0.255 0.775 2.39

# rails
stdcell::contacts n 3 0.295 0.595
stdcell::rect locali 1.615 0 1.785 0.295
stdcell::contacts p 3 2.125 2.425
stdcell::rect locali 1.615 2.425 1.785 2.72
stdcell::contacts n 5 0.295 0.595
stdcell::rect locali 2.715 0 2.885 0.295
stdcell::contacts p 5 2.125 2.425
stdcell::rect locali 2.715 2.425 2.885 2.72

# output X
stdcell::contacts n 6 0.335 0.765
stdcell::contacts p 6 1.545 2.385
stdcell::rect locali 3.31 0.255 3.48 2.465
stdcell::rect locali 3.31 1.785 3.535 1.955

# gate contacts
stdcell::gate_contact 0 0.27 1.16 v
stdcell::rect locali 0.185 0.845 0.355 1.0
stdcell::gate_contact 1 1.03 1.16 v
stdcell::gate_contact 3 2.095 1.53
stdcell::gate_contact 4 2.575 1.16
stdcell::gate_contact 5 3.055 1.16 v

# A: the set and hold gates share one poly bridge
stdcell::rect poly 1.375 1.005 2.075 1.155

# B: li1 from the set gate to the hold gate, up to the pin row
stdcell::rect locali 0.945 1.075 2.74 1.245
stdcell::rect locali 2.445 1.075 2.615 1.615

# hn and hp on met1
stdcell::via 0.26 0.495
stdcell::via 2.29 0.495
stdcell::rect metal1 0.115 0.38 2.435 0.52
stdcell::via 0.26 2.225
stdcell::via 2.29 2.225
stdcell::rect metal1 0.115 2.20 2.435 2.34

# X back to the hold gates
stdcell::via 0.27 0.93
stdcell::via 3.395 0.70
stdcell::rect metal1 0.125 0.75 3.54 0.89

# z to the output gate
stdcell::via 0.69 1.30
stdcell::via 3.055 1.16
stdcell::rect metal1 0.56 1.11 3.20 1.25

# pins
stdcell::pin A 1 input 2.07 1.53
stdcell::pin B 2 input 2.53 1.53
stdcell::supplies 3
stdcell::pin X 7 output 3.45 1.87

if {[info exists drc_only]} {
    stdcell::drc_report
    quit -noprompt
}
stdcell::finish $build
quit -noprompt
