# The datasheet, doc/datasheet.md, and its plots
