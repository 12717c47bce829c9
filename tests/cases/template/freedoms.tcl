set here [file dirname [file normalize [info script]]]
if {![info exists root]} { set root [file dirname [file dirname [file dirname $here]]] }
source [file join $root cellgen magic stdcell.tcl]
if {![info exists order_file]} { set order_file [file join $here freedoms.order] }
if {![info exists build]} { set build [file join [pwd] build] }

stdcell::begin freedoms 11
stdcell::read_order $order_file

# R joins slots 1 and 3 under VGND past the lifted L gate; E joins slots 3
# and 4 under VPWR
stdcell::lift n 2
stdcell::run n 1 3
stdcell::run p 3 4

stdcell::rows {0.475 0.975 1.475 1.995 2.495 2.995 3.515 4.455} \
    {0.26 {} {} {} 2.245 {} 3.255 {3.725 4.245} 4.665} \
    {0.26 {} {} {} {} {} 3.255 {} 4.665}

# D climbs from slot 4's n gate to slot 5's p gate
stdcell::dogleg 4 5 1.40

# supplies
stdcell::rail_contacts n 0 0.295 0.465
stdcell::rail_contacts p 0 2.255 2.425
stdcell::rail_contacts n 4 0.38 0.55
stdcell::rail_contacts n 8 0.295 0.465
stdcell::rail_contacts p 8 2.255 2.425

# nodes, the break's two sides among them
stdcell::contacts n 6 0.36 0.53
stdcell::contacts p 6 2.15 2.32
stdcell::contacts n 7 0.36 0.53 left
stdcell::contacts n 7 0.36 0.53 right

# gate contacts from the band's floor to the highest a 0.42 um pfet allows
stdcell::gate_contact 0 0.475 1.05
stdcell::gate_contact 1 0.975 1.30
stdcell::gate_contact 2 1.475 1.29
stdcell::gate_contact 3 1.995 1.65 h p
stdcell::gate_contact 5 2.995 0.93 h n
stdcell::gate_contact 5 2.995 1.55 h p
stdcell::gate_contact 6 3.515 1.745
stdcell::gate_contact 7 4.455 1.0

stdcell::supplies 1

if {[info exists drc_only]} {
    stdcell::drc_report
    quit -noprompt
}
stdcell::finish $build
quit -noprompt
