proc norgen::mimarray_defaults {} { return {} }
proc norgen::mimarray_check {p} { return $p }
