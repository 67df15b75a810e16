* two-level flattening case
.include flatten_cells.spice
.lib /nonexistent/nokit/models.lib tt

* supplies
Vdd vdd 0 1.8
Vtune vtune 0 0.9
Ven en 0 1.8

* macro
XDUT vdd TANKP tankn vtune 0 en core
Lp tankp vdd 2n
Ln tankn vdd 2n
.end
