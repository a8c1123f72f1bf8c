* preset (placeholder until the first cut lands)
.subckt preset vdd vss
.ends
