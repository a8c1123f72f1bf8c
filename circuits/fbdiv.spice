* fbdiv (placeholder until the first cut lands)
.subckt fbdiv vdd vss
.ends
