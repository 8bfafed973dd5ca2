.subckt disloc vdd vss trim4 trim3 trim2 trim1 trim0 vok bod
.ends disloc
