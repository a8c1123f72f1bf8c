* ring (placeholder until the first cut lands)
.subckt ring vdd vss
.ends
