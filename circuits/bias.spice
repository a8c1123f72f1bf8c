* bias (placeholder until the first cut lands)
.subckt bias vdd vss
.ends
