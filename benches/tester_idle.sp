* Tester pins held low

vstep_mode step_mode_src 0 0
vstep step_src 0 0
vtmux_en tmux_en_src 0 0
vtsel1 tsel1_src 0 0
vtsel0 tsel0_src 0 0
vtwo_level two_level_src 0 0
vlevel level_src 0 0
