* path figures in the generated include's format
.param r_pad_up=0.25 r_up_rail=0.2
.param area_up_fwd=271.656 area_up_drawn=271.656
.param c_pad_wiring=29.7f
