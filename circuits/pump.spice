* pump (placeholder until the first cut lands)
.subckt pump vdd vss
.ends
