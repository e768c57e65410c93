magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 648 417
<< nmos >>
rect 47 48 60 88
rect 98 48 111 128
rect 152 102 165 144
rect 203 71 216 144
rect 305 71 318 121
rect 407 71 420 144
rect 458 101 471 144
rect 512 48 525 144
rect 563 48 576 88
<< pmos >>
rect 47 230 60 330
rect 98 238 111 328
rect 152 270 165 300
rect 203 270 216 300
rect 305 230 318 300
rect 407 270 420 300
rect 458 270 471 300
rect 512 238 525 328
rect 563 230 576 330
<< ndiff >>
rect 118 128 152 144
rect 67 88 98 128
rect 13 76 47 88
rect 13 60 20 76
rect 36 60 47 76
rect 13 48 47 60
rect 60 71 98 88
rect 60 55 71 71
rect 87 55 98 71
rect 60 48 98 55
rect 111 102 152 128
rect 165 133 203 144
rect 165 117 176 133
rect 192 117 203 133
rect 165 102 203 117
rect 111 94 145 102
rect 111 78 122 94
rect 138 78 145 94
rect 111 48 145 78
rect 172 71 203 102
rect 216 94 250 144
rect 216 78 227 94
rect 243 78 250 94
rect 216 71 250 78
rect 271 94 305 121
rect 271 78 278 94
rect 294 78 305 94
rect 271 71 305 78
rect 318 114 352 121
rect 318 98 329 114
rect 345 98 352 114
rect 318 71 352 98
rect 373 94 407 144
rect 373 78 380 94
rect 396 78 407 94
rect 373 71 407 78
rect 420 133 458 144
rect 420 117 431 133
rect 447 117 458 133
rect 420 101 458 117
rect 471 101 512 144
rect 420 71 451 101
rect 478 94 512 101
rect 478 78 485 94
rect 501 78 512 94
rect 478 48 512 78
rect 525 88 556 144
rect 525 71 563 88
rect 525 55 536 71
rect 552 55 563 71
rect 525 48 563 55
rect 576 76 610 88
rect 576 60 587 76
rect 603 60 610 76
rect 576 48 610 60
<< pdiff >>
rect 13 313 47 330
rect 13 297 20 313
rect 36 297 47 313
rect 13 263 47 297
rect 13 247 20 263
rect 36 247 47 263
rect 13 230 47 247
rect 60 328 91 330
rect 532 328 563 330
rect 60 295 98 328
rect 60 279 71 295
rect 87 279 98 295
rect 60 238 98 279
rect 111 300 145 328
rect 478 300 512 328
rect 111 293 152 300
rect 111 277 122 293
rect 138 277 152 293
rect 111 270 152 277
rect 165 270 203 300
rect 216 293 305 300
rect 216 277 227 293
rect 243 277 305 293
rect 216 270 305 277
rect 111 238 145 270
rect 60 230 91 238
rect 223 230 305 270
rect 318 253 352 300
rect 373 293 407 300
rect 373 277 380 293
rect 396 277 407 293
rect 373 270 407 277
rect 420 270 458 300
rect 471 293 512 300
rect 471 277 485 293
rect 501 277 512 293
rect 471 270 512 277
rect 318 237 329 253
rect 345 237 352 253
rect 318 230 352 237
rect 478 238 512 270
rect 525 295 563 328
rect 525 279 536 295
rect 552 279 563 295
rect 525 238 563 279
rect 532 230 563 238
rect 576 313 610 330
rect 576 297 587 313
rect 603 297 610 313
rect 576 263 610 297
rect 576 247 587 263
rect 603 247 610 263
rect 576 230 610 247
<< ndiffc >>
rect 20 60 36 76
rect 71 55 87 71
rect 176 117 192 133
rect 122 78 138 94
rect 227 78 243 94
rect 278 78 294 94
rect 329 98 345 114
rect 380 78 396 94
rect 431 117 447 133
rect 485 78 501 94
rect 536 55 552 71
rect 587 60 603 76
<< pdiffc >>
rect 20 297 36 313
rect 20 247 36 263
rect 71 279 87 295
rect 122 277 138 293
rect 227 277 243 293
rect 380 277 396 293
rect 485 277 501 293
rect 329 237 345 253
rect 536 279 552 295
rect 587 297 603 313
rect 587 247 603 263
<< psubdiff >>
rect 0 8 624 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 624 8
rect 0 -15 624 -8
<< nsubdiff >>
rect 0 386 624 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 624 386
rect 0 363 624 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
rect 496 -8 512 8
rect 544 -8 560 8
rect 592 -8 608 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
rect 400 370 416 386
rect 448 370 464 386
rect 496 370 512 386
rect 544 370 560 386
rect 592 370 608 386
<< poly >>
rect 47 330 60 348
rect 98 336 525 350
rect 98 328 111 336
rect 512 328 525 336
rect 563 330 576 348
rect 152 300 165 318
rect 203 300 216 318
rect 305 300 318 318
rect 407 300 420 318
rect 458 300 471 318
rect 47 223 60 230
rect 47 216 80 223
rect 47 200 57 216
rect 73 200 80 216
rect 47 193 80 200
rect 47 88 60 193
rect 98 181 111 238
rect 98 174 128 181
rect 98 158 105 174
rect 121 158 128 174
rect 98 151 128 158
rect 98 128 111 151
rect 152 144 165 270
rect 203 221 216 270
rect 305 221 318 230
rect 203 214 233 221
rect 203 198 210 214
rect 226 198 233 214
rect 203 191 233 198
rect 288 214 318 221
rect 288 198 295 214
rect 311 198 318 214
rect 407 213 420 270
rect 288 191 318 198
rect 203 144 216 191
rect 47 30 60 48
rect 98 30 111 48
rect 152 35 165 102
rect 305 121 318 191
rect 390 206 420 213
rect 390 190 397 206
rect 413 190 420 206
rect 390 183 420 190
rect 407 144 420 183
rect 458 229 471 270
rect 458 222 488 229
rect 458 206 465 222
rect 481 206 488 222
rect 458 199 488 206
rect 458 144 471 199
rect 512 144 525 238
rect 563 223 576 230
rect 543 216 576 223
rect 543 200 550 216
rect 566 200 576 216
rect 543 193 576 200
rect 203 53 216 71
rect 305 53 318 71
rect 407 53 420 71
rect 458 35 471 101
rect 563 88 576 193
rect 152 22 471 35
rect 512 30 525 48
rect 563 30 576 48
<< polycont >>
rect 57 200 73 216
rect 105 158 121 174
rect 210 198 226 214
rect 295 198 311 214
rect 397 190 413 206
rect 465 206 481 222
rect 550 200 566 216
<< metal1 >>
rect 0 386 624 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 624 386
rect 0 356 624 370
rect 11 313 36 338
rect 11 297 20 313
rect 11 263 36 297
rect 66 295 92 356
rect 66 279 71 295
rect 87 279 92 295
rect 122 293 138 298
rect 11 247 20 263
rect 222 293 248 356
rect 222 277 227 293
rect 243 277 248 293
rect 375 293 401 356
rect 375 277 380 293
rect 396 277 401 293
rect 485 293 501 298
rect 531 295 557 356
rect 531 279 536 295
rect 552 279 557 295
rect 587 313 612 338
rect 603 297 612 313
rect 122 261 138 277
rect 485 261 501 277
rect 587 263 612 297
rect 11 76 36 247
rect 57 245 192 261
rect 57 216 73 245
rect 57 195 73 200
rect 105 174 135 180
rect 121 158 135 174
rect 105 150 135 158
rect 176 133 192 245
rect 329 253 345 258
rect 210 214 311 222
rect 226 198 295 214
rect 210 190 311 198
rect 329 211 345 237
rect 431 245 566 261
rect 329 206 413 211
rect 329 190 397 206
rect 176 112 192 117
rect 329 185 413 190
rect 329 114 345 185
rect 278 94 294 99
rect 117 78 122 94
rect 138 78 227 94
rect 243 78 248 94
rect 431 133 447 245
rect 465 222 501 227
rect 481 206 501 222
rect 465 201 501 206
rect 550 216 566 245
rect 550 195 566 200
rect 603 247 612 263
rect 465 130 495 160
rect 431 112 447 117
rect 329 93 345 98
rect 375 78 380 94
rect 396 78 485 94
rect 501 78 506 94
rect 11 60 20 76
rect 11 42 36 60
rect 71 71 87 76
rect 71 22 87 55
rect 278 22 294 78
rect 587 76 612 247
rect 536 71 552 76
rect 536 22 552 55
rect 603 60 612 76
rect 587 42 612 60
rect 0 8 624 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 624 8
rect 0 -22 624 -8
<< labels >>
flabel metal1 210 190 311 222 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel metal1 105 150 135 180 0 FreeSans 0 0 0 0 CK
port 2 nsew signal input
flabel metal1 465 201 501 227 0 FreeSans 0 0 0 0 CKD
port 3 nsew signal input
flabel metal1 11 42 36 338 0 FreeSans 0 0 0 0 Y
port 4 nsew signal output
flabel metal1 587 42 612 338 0 FreeSans 0 0 0 0 YN
port 5 nsew signal output
flabel metal1 0 356 624 400 0 FreeSans 0 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -22 624 22 0 FreeSans 0 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 624 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 631 360 -7 -18 631 18
<< end >>
