* tl_qloads output pin loads
* The inv_1 netlist is not included here, since signoff supplies it from the kit.
.subckt tl_qloads QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS
XIA0 QA0 VSS VSS VDD VDD YA0 sky130_fd_sc_hd__inv_1
XIA1 QA1 VSS VSS VDD VDD YA1 sky130_fd_sc_hd__inv_1
XIA2 QA2 VSS VSS VDD VDD YA2 sky130_fd_sc_hd__inv_1
XIA3 QA3 VSS VSS VDD VDD YA3 sky130_fd_sc_hd__inv_1
XIA4 QA4 VSS VSS VDD VDD YA4 sky130_fd_sc_hd__inv_1
XIA5 QA5 VSS VSS VDD VDD YA5 sky130_fd_sc_hd__inv_1
XIA6 QA6 VSS VSS VDD VDD YA6 sky130_fd_sc_hd__inv_1
XIA7 QA7 VSS VSS VDD VDD YA7 sky130_fd_sc_hd__inv_1
XIB0 QB0 VSS VSS VDD VDD YB0 sky130_fd_sc_hd__inv_1
XIB1 QB1 VSS VSS VDD VDD YB1 sky130_fd_sc_hd__inv_1
XIB2 QB2 VSS VSS VDD VDD YB2 sky130_fd_sc_hd__inv_1
XIB3 QB3 VSS VSS VDD VDD YB3 sky130_fd_sc_hd__inv_1
XIB4 QB4 VSS VSS VDD VDD YB4 sky130_fd_sc_hd__inv_1
XIB5 QB5 VSS VSS VDD VDD YB5 sky130_fd_sc_hd__inv_1
XIB6 QB6 VSS VSS VDD VDD YB6 sky130_fd_sc_hd__inv_1
XIB7 QB7 VSS VSS VDD VDD YB7 sky130_fd_sc_hd__inv_1
.ends tl_qloads
