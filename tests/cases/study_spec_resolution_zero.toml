# A resolution limit of 0 mK: no positive limit, an error.
[[spec]]
name = "resolution"
max = 0
unit = "mK"
