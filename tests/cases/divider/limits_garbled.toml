kind = "cells"

[[corner]]
name = "tt"
process = "tt"
res "typ"
