# Keep every cell and net as written
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
