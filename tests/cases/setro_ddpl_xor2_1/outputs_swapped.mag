magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 840 417
<< nmos >>
rect 80 56 93 106
rect 131 56 144 106
rect 182 56 195 140
rect 233 56 246 140
rect 335 56 348 140
rect 386 56 399 140
rect 437 56 450 140
rect 488 56 501 140
rect 590 56 603 140
rect 641 56 654 140
rect 692 56 705 106
rect 743 56 756 106
<< pmos >>
rect 80 216 93 300
rect 131 216 144 300
rect 692 216 705 300
rect 743 216 756 300
rect 182 258 195 300
rect 233 258 246 300
rect 335 258 348 300
rect 386 258 399 300
rect 437 258 450 300
rect 488 258 501 300
rect 590 258 603 300
rect 641 258 654 300
<< ndiff >>
rect 46 56 80 78
rect 93 56 131 106
rect 144 56 182 63
rect 195 56 233 140
rect 246 56 280 117
rect 301 56 335 117
rect 348 56 386 140
rect 399 56 437 63
rect 450 56 488 140
rect 501 56 535 117
rect 556 56 590 117
rect 603 56 641 140
rect 654 56 692 63
rect 705 56 743 106
rect 756 56 790 78
rect 144 63 155 79
rect 171 63 182 79
rect 399 63 410 79
rect 426 63 437 79
rect 654 63 665 79
rect 681 63 692 79
rect 46 78 53 94
rect 69 78 80 94
rect 756 78 767 94
rect 783 78 790 94
rect 144 79 182 106
rect 399 79 437 140
rect 654 79 692 106
rect 46 94 80 106
rect 756 94 790 106
rect 159 106 182 140
rect 654 106 677 140
rect 246 117 257 133
rect 273 117 280 133
rect 301 117 308 133
rect 324 117 335 133
rect 501 117 512 133
rect 528 117 535 133
rect 556 117 563 133
rect 579 117 590 133
rect 246 133 280 140
rect 301 133 335 140
rect 501 133 535 140
rect 556 133 590 140
<< pdiff >>
rect 12 216 80 277
rect 93 216 131 266
rect 144 216 167 258
rect 669 216 692 258
rect 705 216 743 223
rect 756 216 790 277
rect 705 223 716 239
rect 732 223 743 239
rect 705 239 743 300
rect 144 258 182 277
rect 195 258 233 265
rect 246 258 335 277
rect 348 258 386 265
rect 399 258 437 277
rect 450 258 488 265
rect 501 258 590 277
rect 603 258 641 265
rect 654 258 692 277
rect 195 265 206 281
rect 222 265 233 281
rect 348 265 359 281
rect 375 265 386 281
rect 450 265 461 281
rect 477 265 488 281
rect 603 265 614 281
rect 630 265 641 281
rect 93 266 104 282
rect 120 266 131 282
rect 12 277 19 293
rect 35 277 80 293
rect 144 277 155 293
rect 171 277 182 293
rect 246 277 257 293
rect 273 277 335 293
rect 399 277 410 293
rect 426 277 437 293
rect 501 277 538 293
rect 554 277 590 293
rect 654 277 665 293
rect 681 277 692 293
rect 756 277 767 293
rect 783 277 790 293
rect 195 281 233 300
rect 348 281 386 300
rect 450 281 488 300
rect 603 281 641 300
rect 93 282 131 300
rect 12 293 80 300
rect 144 293 182 300
rect 246 293 335 300
rect 399 293 437 300
rect 501 293 590 300
rect 654 293 692 300
rect 756 293 790 300
<< ndiffc >>
rect 155 63 171 79
rect 410 63 426 79
rect 665 63 681 79
rect 53 78 69 94
rect 767 78 783 94
rect 257 117 273 133
rect 308 117 324 133
rect 512 117 528 133
rect 563 117 579 133
<< pdiffc >>
rect 716 223 732 239
rect 206 265 222 281
rect 359 265 375 281
rect 461 265 477 281
rect 614 265 630 281
rect 104 266 120 282
rect 19 277 35 293
rect 155 277 171 293
rect 257 277 273 293
rect 410 277 426 293
rect 538 277 554 293
rect 665 277 681 293
rect 767 277 783 293
<< psubdiff >>
rect 0 -15 816 -8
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
rect 608 -8 640 8
rect 656 -8 688 8
rect 704 -8 736 8
rect 752 -8 784 8
rect 800 -8 816 8
rect 0 8 816 15
<< nsubdiff >>
rect 0 363 816 370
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
rect 608 370 640 386
rect 656 370 688 386
rect 704 370 736 386
rect 752 370 784 386
rect 800 370 816 386
rect 0 386 816 393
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
rect 640 -8 656 8
rect 688 -8 704 8
rect 736 -8 752 8
rect 784 -8 800 8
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
rect 640 370 656 386
rect 688 370 704 386
rect 736 370 752 386
rect 784 370 800 386
<< poly >>
rect 80 38 93 56
rect 131 38 144 56
rect 182 38 195 56
rect 233 38 246 56
rect 335 38 348 56
rect 386 38 399 56
rect 437 38 450 56
rect 488 38 501 56
rect 590 38 603 56
rect 641 38 654 56
rect 692 38 705 56
rect 743 38 756 56
rect 80 106 93 179
rect 131 106 144 179
rect 692 106 705 179
rect 743 106 756 216
rect 182 140 195 147
rect 233 140 246 154
rect 335 140 348 154
rect 386 140 399 154
rect 437 140 450 154
rect 488 140 501 154
rect 590 140 603 154
rect 641 140 654 147
rect 182 147 212 154
rect 624 147 654 154
rect 182 154 189 170
rect 205 154 212 170
rect 233 154 348 167
rect 386 154 450 167
rect 488 154 603 167
rect 624 154 631 170
rect 647 154 654 170
rect 233 167 246 258
rect 335 167 348 186
rect 386 167 399 258
rect 437 167 450 186
rect 488 167 501 186
rect 590 167 603 258
rect 182 170 212 177
rect 624 170 654 177
rect 182 177 195 258
rect 641 177 654 258
rect 80 179 110 186
rect 131 179 161 186
rect 675 179 705 186
rect 80 186 87 202
rect 103 186 110 202
rect 131 186 138 202
rect 154 186 161 202
rect 335 186 365 193
rect 420 186 450 193
rect 488 186 518 193
rect 675 186 682 202
rect 698 186 705 202
rect 335 193 342 209
rect 358 193 365 209
rect 420 193 427 209
rect 443 193 450 209
rect 488 193 495 209
rect 511 193 518 209
rect 80 202 110 209
rect 131 202 161 209
rect 675 202 705 209
rect 80 209 93 216
rect 131 209 144 216
rect 335 209 365 216
rect 420 209 450 216
rect 488 209 518 216
rect 692 209 705 216
rect 335 216 348 258
rect 437 216 450 258
rect 488 216 501 258
rect 80 300 93 318
rect 131 300 144 318
rect 182 300 195 318
rect 233 300 246 318
rect 335 300 348 318
rect 386 300 399 318
rect 437 300 450 318
rect 488 300 501 318
rect 590 300 603 318
rect 641 300 654 318
rect 692 300 705 318
rect 743 300 756 336
rect 284 310 314 317
rect 284 317 291 333
rect 307 317 314 333
rect 284 333 314 336
rect 284 336 756 350
<< polycont >>
rect 189 154 205 170
rect 631 154 647 170
rect 87 186 103 202
rect 138 186 154 202
rect 682 186 698 202
rect 342 193 358 209
rect 427 193 443 209
rect 495 193 511 209
rect 291 317 307 333
<< metal1 >>
rect 0 -22 816 -8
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
rect 608 -8 640 8
rect 656 -8 688 8
rect 704 -8 736 8
rect 752 -8 784 8
rect 800 -8 816 8
rect 0 8 816 22
rect 155 22 171 63
rect 410 22 426 63
rect 665 22 681 63
rect 189 44 392 60
rect 476 44 647 60
rect 189 60 205 154
rect 376 60 392 102
rect 476 60 492 102
rect 631 60 647 154
rect 37 73 69 78
rect 751 73 790 78
rect 37 78 53 94
rect 223 78 358 94
rect 751 78 767 94
rect 783 78 790 94
rect 155 79 171 84
rect 410 79 426 84
rect 665 79 681 84
rect 37 94 69 254
rect 223 94 239 193
rect 342 94 358 154
rect 751 94 790 139
rect 376 102 492 131
rect 257 112 273 117
rect 308 112 324 117
rect 512 112 528 117
rect 563 112 579 117
rect 257 133 273 227
rect 308 133 324 312
rect 512 133 528 154
rect 563 133 579 193
rect 716 139 790 165
rect 342 154 528 170
rect 716 165 732 223
rect 189 170 205 175
rect 461 170 477 265
rect 631 170 647 175
rect 87 181 103 186
rect 682 181 698 186
rect 133 186 138 202
rect 154 186 159 193
rect 342 188 372 193
rect 413 188 443 193
rect 495 188 525 193
rect 154 193 239 202
rect 358 193 372 209
rect 413 193 427 209
rect 511 193 525 209
rect 563 193 682 202
rect 87 202 103 227
rect 133 202 239 209
rect 563 202 698 209
rect 342 209 372 242
rect 413 209 443 242
rect 495 209 525 250
rect 614 209 630 265
rect 87 227 273 243
rect 716 239 732 244
rect 206 243 222 265
rect 53 254 69 261
rect 359 260 375 265
rect 53 261 125 266
rect 53 266 104 282
rect 120 266 125 282
rect 19 272 35 277
rect 155 272 171 277
rect 257 272 273 277
rect 410 272 426 277
rect 538 272 554 277
rect 665 272 681 277
rect 767 272 783 277
rect 206 281 222 286
rect 359 281 375 321
rect 461 281 477 286
rect 614 281 630 286
rect 53 282 125 287
rect 19 293 35 356
rect 155 293 171 356
rect 257 293 273 356
rect 410 293 426 356
rect 538 293 554 356
rect 665 293 681 356
rect 767 293 783 356
rect 291 312 324 317
rect 307 317 324 321
rect 307 321 375 333
rect 291 333 375 337
rect 291 337 324 338
rect 0 356 816 370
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
rect 608 370 640 386
rect 656 370 688 386
rect 704 370 736 386
rect 752 370 784 386
rect 800 370 816 386
rect 0 386 816 400
<< labels >>
flabel metal1 342 188 372 242 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel metal1 495 188 525 250 0 FreeSans 0 0 0 0 AN
port 2 nsew signal input
flabel metal1 413 188 443 242 0 FreeSans 0 0 0 0 B
port 3 nsew signal input
flabel metal1 376 102 492 131 0 FreeSans 0 0 0 0 BN
port 4 nsew signal input
flabel metal1 751 73 790 139 0 FreeSans 0 0 0 0 Y
port 5 nsew signal output
flabel metal1 37 100 69 240 0 FreeSans 0 0 0 0 YN
port 6 nsew signal output
flabel metal1 0 356 816 400 0 FreeSans 0 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -22 816 22 0 FreeSans 0 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 816 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 823 360 -7 -18 823 18
<< end >>
