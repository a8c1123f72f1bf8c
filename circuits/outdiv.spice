* outdiv (placeholder until the first cut lands)
.subckt outdiv vdd vss
.ends
