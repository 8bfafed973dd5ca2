* The kit's pw2dn card without series resistance, loaded by signoff/disloc.toml before this file.
* The card with resistance gives a follower's well about 1e-12 Ohm, and ngspice then finds false
* operating points. signoff makes every sky130_fd_pr__ line of a cell a subcircuit instance, so
* this subcircuit of the card's name wraps its diode model. Area in um2, perimeter in um.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor pwell dnwell area=1 perim=1
d1 pwell dnwell sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends
