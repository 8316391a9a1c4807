proc draw_unit {} {}
proc draw_driver {} {}
