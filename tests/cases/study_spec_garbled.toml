# Not TOML: a row cut off mid-line.
[[spec]]
name = "resolution"
max = 0.
unit = "mK
