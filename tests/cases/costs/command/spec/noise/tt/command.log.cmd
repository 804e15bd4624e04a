tclsh bin/compsize noise-bench
