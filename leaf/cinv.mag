magic
tech sky130A
magscale 1 2
timestamp 0
<< nfetlvt >>
rect 203 63 248 153
rect 396 63 441 153
<< pfet >>
rect 93 272 138 382
rect 194 272 239 382
rect 295 272 340 382
rect 396 272 441 382
rect 497 272 542 382
rect 598 272 643 382
<< ndiff >>
rect 146 63 203 153
rect 248 63 396 153
rect 441 63 498 153
<< pdiff >>
rect 36 272 93 382
rect 138 272 194 382
rect 239 272 295 382
rect 340 272 396 382
rect 441 272 497 382
rect 542 272 598 382
rect 643 272 700 382
<< poly >>
rect 203 37 248 63
rect 396 37 441 63
rect 203 153 248 168
rect 0 168 248 204
rect 396 153 441 272
rect 391 175 445 241
rect 396 217 643 257
rect 497 257 542 272
rect 598 257 643 272
rect 396 382 441 408
rect 497 382 542 408
rect 598 382 643 408
rect 93 246 138 272
rect 194 246 239 272
rect 290 175 344 241
rect 295 241 340 272
rect 93 382 138 427
rect 194 382 239 427
rect 295 382 340 427
rect 93 397 340 427
<< ndiffc >>
rect 158 91 192 125
rect 452 91 486 125
<< pdiffc >>
rect 48 310 82 344
rect 149 310 183 344
rect 250 310 284 344
rect 351 310 385 344
rect 452 310 486 344
rect 553 310 587 344
rect 654 310 688 344
<< polycont >>
rect 300 191 334 225
rect 401 191 435 225
<< locali >>
rect 40 83 82 360
rect 40 83 208 133
rect 149 294 183 422
rect 351 294 385 422
rect 553 294 587 422
rect 149 388 587 422
rect 234 302 300 352
rect 436 302 502 352
rect 654 294 688 476
rect 452 0 486 141
rect 401 175 435 241
rect 300 175 334 241
<< viali >>
rect 48 310 82 344
rect 250 310 284 344
rect 452 310 486 344
rect 300 191 334 225
<< metal1 >>
rect 42 298 290 356
rect 446 298 492 452
rect 288 185 346 231
<< end >>
