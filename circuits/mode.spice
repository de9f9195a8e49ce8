* gain mode of every bench, 1 for the high-gain mode; a row's `at` overrides it
.param hg = 0
