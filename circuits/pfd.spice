* pfd (placeholder until the first cut lands)
.subckt pfd vdd vss
.ends
