magic
tech sky130A
magscale 1 2
timestamp 0
<< nfetlvt >>
rect 309 63 354 153
rect 769 63 814 153
rect 1123 63 1168 153
rect 1316 63 1361 153
rect 1762 63 1807 153
rect 2503 63 2548 153
rect 2696 63 2741 153
rect 3239 63 3284 153
rect 3432 63 3477 153
rect 3878 63 3923 153
rect 4527 63 4572 153
rect 4720 63 4765 153
<< pfet >>
rect 107 272 152 375
rect 208 272 253 375
rect 309 272 354 375
rect 567 272 612 375
rect 668 272 713 375
rect 769 272 814 375
rect 1013 272 1058 382
rect 1114 272 1159 382
rect 1215 272 1260 382
rect 1316 272 1361 382
rect 1417 272 1462 382
rect 1518 272 1563 382
rect 1762 272 1807 375
rect 1863 272 1908 375
rect 1964 272 2009 375
rect 2301 272 2346 382
rect 2402 272 2447 382
rect 2503 272 2548 382
rect 2604 272 2649 382
rect 2705 272 2750 382
rect 2806 272 2851 382
rect 3129 272 3174 382
rect 3230 272 3275 382
rect 3331 272 3376 382
rect 3432 272 3477 382
rect 3533 272 3578 382
rect 3634 272 3679 382
rect 3878 272 3923 375
rect 3979 272 4024 375
rect 4080 272 4125 375
rect 4417 272 4462 382
rect 4518 272 4563 382
rect 4619 272 4664 382
rect 4720 272 4765 382
rect 4821 272 4866 382
rect 4922 272 4967 382
<< ndiff >>
rect 252 63 309 153
rect 354 63 411 153
rect 712 63 769 153
rect 814 63 871 153
rect 1066 63 1123 153
rect 1168 63 1316 153
rect 1361 63 1418 153
rect 1705 63 1762 153
rect 1807 63 1864 153
rect 2446 63 2503 153
rect 2548 63 2696 153
rect 2741 63 2798 153
rect 3182 63 3239 153
rect 3284 63 3432 153
rect 3477 63 3534 153
rect 3821 63 3878 153
rect 3923 63 3980 153
rect 4470 63 4527 153
rect 4572 63 4720 153
rect 4765 63 4822 153
<< pdiff >>
rect 50 272 107 375
rect 152 272 208 375
rect 253 272 309 375
rect 354 272 411 375
rect 510 272 567 375
rect 612 272 668 375
rect 713 272 769 375
rect 814 272 871 375
rect 956 272 1013 382
rect 1058 272 1114 382
rect 1159 272 1215 382
rect 1260 272 1316 382
rect 1361 272 1417 382
rect 1462 272 1518 382
rect 1563 272 1620 382
rect 1705 272 1762 375
rect 1807 272 1863 375
rect 1908 272 1964 375
rect 2009 272 2066 375
rect 2244 272 2301 382
rect 2346 272 2402 382
rect 2447 272 2503 382
rect 2548 272 2604 382
rect 2649 272 2705 382
rect 2750 272 2806 382
rect 2851 272 2908 382
rect 3072 272 3129 382
rect 3174 272 3230 382
rect 3275 272 3331 382
rect 3376 272 3432 382
rect 3477 272 3533 382
rect 3578 272 3634 382
rect 3679 272 3736 382
rect 3821 272 3878 375
rect 3923 272 3979 375
rect 4024 272 4080 375
rect 4125 272 4182 375
rect 4360 272 4417 382
rect 4462 272 4518 382
rect 4563 272 4619 382
rect 4664 272 4720 382
rect 4765 272 4821 382
rect 4866 272 4922 382
rect 4967 272 5024 382
<< poly >>
rect 38 175 354 241
rect 107 241 152 272
rect 107 375 152 401
rect 208 241 253 272
rect 208 375 253 401
rect 309 37 354 63
rect 309 153 354 175
rect 309 241 354 272
rect 309 375 354 401
rect 498 175 814 241
rect 567 241 612 272
rect 567 375 612 401
rect 668 241 713 272
rect 668 375 713 401
rect 769 37 814 63
rect 769 153 814 175
rect 769 241 814 272
rect 769 375 814 401
rect 884 168 1168 204
rect 884 175 938 241
rect 1013 246 1058 272
rect 1013 382 1058 427
rect 1013 397 1260 427
rect 1114 246 1159 272
rect 1114 382 1159 427
rect 1123 37 1168 63
rect 1123 153 1168 168
rect 1210 175 1264 241
rect 1215 241 1260 272
rect 1215 382 1260 427
rect 1311 175 1365 241
rect 1316 37 1361 63
rect 1316 153 1361 272
rect 1316 217 1563 257
rect 1316 382 1361 408
rect 1417 257 1462 272
rect 1417 382 1462 408
rect 1518 257 1563 272
rect 1518 382 1563 408
rect 1762 37 1807 63
rect 1762 153 1807 175
rect 1762 175 2078 241
rect 1762 241 1807 272
rect 1762 375 1807 401
rect 1863 241 1908 272
rect 1863 375 1908 401
rect 1964 241 2009 272
rect 1964 375 2009 401
rect 2301 217 2548 257
rect 2301 257 2346 272
rect 2301 382 2346 408
rect 2402 257 2447 272
rect 2402 382 2447 408
rect 2499 175 2553 241
rect 2503 37 2548 63
rect 2503 153 2548 272
rect 2503 382 2548 408
rect 2600 175 2654 241
rect 2604 241 2649 272
rect 2604 382 2649 427
rect 2604 397 2851 427
rect 2696 37 2741 63
rect 2696 153 2741 168
rect 2696 168 3016 204
rect 2705 246 2750 272
rect 2705 382 2750 427
rect 2806 246 2851 272
rect 2806 382 2851 427
rect 2808 397 3136 427
rect 2962 168 3284 204
rect 2962 175 3016 241
rect 3129 246 3174 272
rect 3129 382 3174 427
rect 3129 397 3376 427
rect 3230 246 3275 272
rect 3230 382 3275 427
rect 3239 37 3284 63
rect 3239 153 3284 168
rect 3326 175 3380 241
rect 3331 241 3376 272
rect 3331 382 3376 427
rect 3427 175 3481 241
rect 3432 37 3477 63
rect 3432 153 3477 272
rect 3432 217 3679 257
rect 3432 382 3477 408
rect 3533 257 3578 272
rect 3533 382 3578 408
rect 3634 257 3679 272
rect 3634 382 3679 408
rect 3878 37 3923 63
rect 3878 153 3923 175
rect 3878 175 4194 241
rect 3878 241 3923 272
rect 3878 375 3923 401
rect 3979 241 4024 272
rect 3979 375 4024 401
rect 4080 241 4125 272
rect 4080 375 4125 401
rect 4262 168 4572 204
rect 4262 175 4316 241
rect 4417 246 4462 272
rect 4417 382 4462 427
rect 4417 397 4664 427
rect 4518 246 4563 272
rect 4518 382 4563 427
rect 4527 37 4572 63
rect 4527 153 4572 168
rect 4614 175 4668 241
rect 4619 241 4664 272
rect 4619 382 4664 427
rect 4715 175 4769 241
rect 4720 37 4765 63
rect 4720 153 4765 272
rect 4720 217 4967 257
rect 4720 382 4765 408
rect 4821 257 4866 272
rect 4821 382 4866 408
rect 4922 257 4967 272
rect 4922 382 4967 408
<< ndiffc >>
rect 264 91 298 125
rect 365 91 399 125
rect 724 91 758 125
rect 825 91 859 125
rect 1078 91 1112 125
rect 1372 91 1406 125
rect 1717 91 1751 125
rect 1818 91 1852 125
rect 2458 91 2492 125
rect 2752 91 2786 125
rect 3194 91 3228 125
rect 3488 91 3522 125
rect 3833 91 3867 125
rect 3934 91 3968 125
rect 4482 91 4516 125
rect 4776 91 4810 125
<< pdiffc >>
rect 62 307 96 341
rect 163 307 197 341
rect 264 307 298 341
rect 365 307 399 341
rect 522 307 556 341
rect 623 307 657 341
rect 724 307 758 341
rect 825 307 859 341
rect 968 310 1002 344
rect 1069 310 1103 344
rect 1170 310 1204 344
rect 1271 310 1305 344
rect 1372 310 1406 344
rect 1473 310 1507 344
rect 1574 310 1608 344
rect 1717 307 1751 341
rect 1818 307 1852 341
rect 1919 307 1953 341
rect 2020 307 2054 341
rect 2256 310 2290 344
rect 2357 310 2391 344
rect 2458 310 2492 344
rect 2559 310 2593 344
rect 2660 310 2694 344
rect 2761 310 2795 344
rect 2862 310 2896 344
rect 3084 310 3118 344
rect 3185 310 3219 344
rect 3286 310 3320 344
rect 3387 310 3421 344
rect 3488 310 3522 344
rect 3589 310 3623 344
rect 3690 310 3724 344
rect 3833 307 3867 341
rect 3934 307 3968 341
rect 4035 307 4069 341
rect 4136 307 4170 341
rect 4372 310 4406 344
rect 4473 310 4507 344
rect 4574 310 4608 344
rect 4675 310 4709 344
rect 4776 310 4810 344
rect 4877 310 4911 344
rect 4978 310 5012 344
<< polycont >>
rect 48 191 82 225
rect 508 191 542 225
rect 894 191 928 225
rect 1220 191 1254 225
rect 1321 191 1355 225
rect 2034 191 2068 225
rect 2509 191 2543 225
rect 2610 191 2644 225
rect 2972 191 3006 225
rect 3336 191 3370 225
rect 3437 191 3471 225
rect 4150 191 4184 225
rect 4272 191 4306 225
rect 4624 191 4658 225
rect 4725 191 4759 225
<< locali >>
rect 29 169 82 241
rect 62 291 96 476
rect 163 191 197 357
rect 163 191 399 225
rect 264 0 298 141
rect 264 291 298 476
rect 365 75 399 357
rect 365 191 542 225
rect 489 169 542 241
rect 522 291 556 476
rect 623 191 657 357
rect 623 191 859 225
rect 724 0 758 141
rect 724 291 758 476
rect 825 75 859 357
rect 894 175 928 241
rect 968 83 1002 360
rect 968 83 1128 133
rect 1069 294 1103 422
rect 1069 388 1507 422
rect 1154 302 1220 352
rect 1220 76 1254 241
rect 1271 294 1305 422
rect 1321 175 1355 241
rect 1321 191 1751 225
rect 1356 302 1422 352
rect 1372 0 1406 141
rect 1473 294 1507 422
rect 1574 294 1608 476
rect 1702 290 1751 357
rect 1717 75 1751 357
rect 1717 191 1953 225
rect 1818 0 1852 141
rect 1818 291 1852 476
rect 1919 191 1953 357
rect 2020 291 2054 476
rect 2034 175 2122 241
rect 2088 175 2122 350
rect 2164 191 2198 350
rect 2164 191 2509 225
rect 2256 294 2290 476
rect 2357 294 2391 422
rect 2357 388 2795 422
rect 2442 302 2508 352
rect 2458 0 2492 141
rect 2509 175 2543 241
rect 2559 294 2593 422
rect 2610 175 2644 241
rect 2644 302 2710 352
rect 2736 83 2896 133
rect 2761 294 2795 422
rect 2862 83 2896 360
rect 2972 76 3006 241
rect 3084 83 3118 360
rect 3084 83 3244 133
rect 3185 294 3219 422
rect 3185 388 3623 422
rect 3270 302 3336 352
rect 3336 175 3370 241
rect 3387 294 3421 422
rect 3437 175 3471 241
rect 3437 191 3867 225
rect 3472 302 3538 352
rect 3488 0 3522 141
rect 3589 294 3623 422
rect 3690 294 3724 476
rect 3833 75 3867 357
rect 3833 191 4069 225
rect 3934 0 3968 141
rect 3934 291 3968 476
rect 4035 191 4069 357
rect 4136 291 4170 476
rect 4150 175 4238 241
rect 4204 175 4238 350
rect 4272 175 4306 241
rect 4372 83 4406 360
rect 4372 83 4532 133
rect 4473 294 4507 422
rect 4473 388 4911 422
rect 4558 302 4624 352
rect 4624 76 4658 241
rect 4675 294 4709 422
rect 4725 175 4759 241
rect 4760 302 4826 352
rect 4776 0 4810 141
rect 4877 294 4911 422
rect 4978 294 5012 476
<< viali >>
rect 365 191 399 225
rect 825 82 859 116
rect 894 191 928 225
rect 968 310 1002 344
rect 1170 310 1204 344
rect 1220 82 1254 116
rect 1372 310 1406 344
rect 2088 300 2122 334
rect 2164 300 2198 334
rect 2458 310 2492 344
rect 2610 191 2644 225
rect 2660 310 2694 344
rect 2862 310 2896 344
rect 2972 82 3006 116
rect 3084 310 3118 344
rect 3286 310 3320 344
rect 3336 191 3370 225
rect 3488 310 3522 344
rect 3833 300 3867 334
rect 4204 300 4238 334
rect 4272 191 4306 225
rect 4372 310 4406 344
rect 4574 310 4608 344
rect 4624 82 4658 116
rect 4776 310 4810 344
<< metal1 >>
rect 353 185 4322 231
rect 813 76 4670 122
rect 962 298 1030 398
rect 962 298 1210 356
rect 970 334 1022 398
rect 1366 298 1412 452
rect 2070 288 2128 398
rect 2070 334 2122 398
rect 2158 260 2228 346
rect 2452 298 2498 452
rect 2598 185 2656 231
rect 2654 298 2902 356
rect 2834 298 2902 398
rect 2842 334 2894 398
rect 3078 298 3146 398
rect 3078 298 3326 356
rect 3086 334 3138 398
rect 3324 185 3382 231
rect 3482 298 3528 452
rect 3827 260 3891 346
rect 4186 288 4244 398
rect 4186 334 4238 398
rect 4198 298 4614 356
rect 4366 298 4614 356
rect 4770 298 4816 452
<< via1 >>
rect 970 340 1022 392
rect 2070 340 2122 392
rect 2170 260 2222 312
rect 2842 340 2894 392
rect 3086 340 3138 392
rect 3833 260 3885 312
rect 4186 340 4238 392
<< metal2 >>
rect 964 340 1028 392
rect 964 340 1552 392
rect 1500 366 2052 411
rect 2000 340 2900 392
rect 2064 340 2128 392
rect 2164 260 3891 312
rect 2836 340 2900 392
rect 3080 340 3144 392
rect 3080 340 4244 392
rect 4180 340 4244 392
<< labels >>
rlabel metal1 4474 298 4524 356 0 X
<< end >>
