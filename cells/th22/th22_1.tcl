set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root cellgen magic stdcell.tcl]
if {![info exists order_file]} { set order_file [file join $here th22_1.order] }
if {![info exists build]} { set build [file join $root build] }

stdcell::begin th22_1 8
stdcell::read_order $order_file

# slots: A hold, B hold, X hold, B set, A set, output
stdcell::rows {0.475 0.905 1.53 2.155 2.575 3.055} {0.26 0.69 1.12 1.94 {} 2.815 3.395}

# rails
stdcell::rail_contacts n 1 0.275 0.445
stdcell::rail_contacts p 1 2.275 2.445
stdcell::rail_contacts n 5 0.275 0.445
stdcell::rail_contacts p 5 2.275 2.445

# hold nodes hn and hp, strapped over the rail contacts between them
stdcell::contacts n 0 0.425 0.595
stdcell::contacts n 2 0.445 0.615
stdcell::rect locali 0.175 0.615 1.205 0.785
stdcell::contacts p 0 2.125 2.295
stdcell::contacts p 2 2.105 2.275
stdcell::rect locali 0.175 1.935 1.205 2.105

# z: both halves run to the output gate, and the li1 between them there
# joins them, so A and B reach their set gates through the gap at node 3
stdcell::contacts n 3 0.445 0.615
stdcell::rect locali 1.855 0.615 3.14 0.785
stdcell::contacts p 3 2.105 2.275
stdcell::rect locali 1.855 1.935 3.14 2.105
stdcell::gate_contact 5 3.055 1.16 v
stdcell::rect locali 2.97 0.615 3.14 2.105

# output X; the nfet's diffusion runs 0.02 um past its drain contacts so that
# the upper cut keeps 0.06 um of diffusion along x
stdcell::rect ndiff 3.52 0.235 3.54 0.885
stdcell::contacts n 6 0.335 0.845
stdcell::contacts p 6 1.545 2.385
stdcell::rect locali 3.31 0.255 3.48 2.465
stdcell::rect locali 3.31 1.445 3.535 1.615

# X back to the hold gates: the loop of z closes around the set gates, so X
# crosses it on met1, on the 0.85 um track alone
stdcell::gate_contact 2 1.53 0.93
stdcell::rect locali 1.445 0.765 1.615 0.935
stdcell::via 1.53 0.85
stdcell::via 3.395 0.85
stdcell::rect metal1 1.385 0.735 3.54 0.965

# A: hold gate, then the set gate through the gap in z; every gate contact
# sits in the npc band, so that their npc merges with it
stdcell::gate_contact 0 0.435 1.16 v
stdcell::rect locali 0.35 0.995 0.52 1.695
stdcell::rect locali 0.145 1.525 2.66 1.695
stdcell::rect locali 0.145 1.445 0.52 1.695
stdcell::gate_contact 4 2.575 1.16 v
stdcell::rect locali 2.49 0.995 2.66 1.695

# B: likewise, one track lower
stdcell::gate_contact 1 0.945 1.16
stdcell::rect locali 0.78 1.185 2.18 1.355
stdcell::gate_contact 3 2.095 1.16 v
stdcell::rect locali 1.985 1.105 2.155 1.275

# pins
stdcell::pin A 1 input 0.23 1.53
stdcell::pin B 2 input 2.07 1.19
stdcell::supplies 3
stdcell::pin X 7 output 3.45 1.53

if {[info exists drc_only]} {
    stdcell::drc_report
    quit -noprompt
}
stdcell::finish $build
quit -noprompt
