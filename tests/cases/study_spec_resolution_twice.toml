# Two resolution rows: which one holds is not known, an error.
[[spec]]
name = "resolution"
max = 0.5
unit = "mK"

[[spec]]
name = "resolution"
max = 0.7
unit = "mK"
