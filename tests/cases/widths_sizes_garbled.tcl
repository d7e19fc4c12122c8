set sizes(length) 0.225
set sizes(nmos_width {0.45
