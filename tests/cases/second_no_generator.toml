[run]
command = "x"
commit = "0"
dirty = false
sizing_sha256 = "00"

[[case]]
corner = "tt_27c"
