* stimulus levels shared by the block decks and figures.txt
.param pattern_mean=0.503937
.param t_step=100e-12
.param step_delta=0.1
.param aperture_step=5e-3
