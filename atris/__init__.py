# ATRIS sizing tool
