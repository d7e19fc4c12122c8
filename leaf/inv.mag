magic
tech sky130A
magscale 1 2
timestamp 0
<< nfetlvt >>
rect 309 63 354 153
<< pfet >>
rect 107 272 152 375
rect 208 272 253 375
rect 309 272 354 375
<< ndiff >>
rect 252 63 309 153
rect 354 63 411 153
<< pdiff >>
rect 50 272 107 375
rect 152 272 208 375
rect 253 272 309 375
rect 354 272 411 375
<< poly >>
rect 309 37 354 63
rect 309 153 354 175
rect 38 175 354 241
rect 107 241 152 272
rect 208 241 253 272
rect 309 241 354 272
rect 107 375 152 401
rect 208 375 253 401
rect 309 375 354 401
<< ndiffc >>
rect 264 91 298 125
rect 365 91 399 125
<< pdiffc >>
rect 62 307 96 341
rect 163 307 197 341
rect 264 307 298 341
rect 365 307 399 341
<< polycont >>
rect 48 191 82 225
<< locali >>
rect 29 169 82 241
rect 163 191 399 225
rect 365 169 431 225
rect 365 75 399 357
rect 163 191 197 357
rect 62 291 96 476
rect 264 291 298 476
rect 264 0 298 141
<< end >>
