proc norgen::sample_branch_defaults {} { return {} }
proc norgen::sample_branch_check {p} { return $p }
