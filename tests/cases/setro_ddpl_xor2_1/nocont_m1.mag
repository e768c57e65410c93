magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 840 417
<< nmos >>
rect 80 72 93 112
rect 131 72 144 112
rect 182 72 195 144
rect 233 72 246 144
rect 335 72 348 144
rect 386 72 399 144
rect 437 72 450 144
rect 488 72 501 144
rect 590 72 603 144
rect 641 72 654 144
rect 692 72 705 112
rect 743 72 756 112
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
rect 46 72 80 79
rect 93 72 131 112
rect 144 72 182 79
rect 195 72 233 144
rect 246 72 280 121
rect 301 72 335 121
rect 348 72 386 144
rect 399 72 437 79
rect 450 72 488 144
rect 501 72 535 121
rect 556 72 590 121
rect 603 72 641 144
rect 654 72 692 79
rect 705 72 743 112
rect 756 72 790 79
rect 46 79 53 95
rect 69 79 80 95
rect 144 79 155 95
rect 171 79 182 95
rect 399 79 410 95
rect 426 79 437 95
rect 654 79 665 95
rect 681 79 692 95
rect 756 79 767 95
rect 783 79 790 95
rect 46 95 80 112
rect 144 95 182 112
rect 399 95 437 144
rect 654 95 692 112
rect 756 95 790 112
rect 159 112 182 144
rect 654 112 677 144
rect 246 121 257 137
rect 273 121 280 137
rect 301 121 308 137
rect 324 121 335 137
rect 501 121 512 137
rect 528 121 535 137
rect 556 121 563 137
rect 579 121 590 137
rect 246 137 280 144
rect 301 137 335 144
rect 501 137 535 144
rect 556 137 590 144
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
rect 53 79 69 95
rect 155 79 171 95
rect 410 79 426 95
rect 665 79 681 95
rect 767 79 783 95
rect 257 121 273 137
rect 308 121 324 137
rect 512 121 528 137
rect 563 121 579 137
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
rect 182 22 654 35
rect 182 35 195 72
rect 531 35 561 40
rect 641 35 654 72
rect 531 40 538 56
rect 554 40 561 56
rect 80 54 93 72
rect 131 54 144 72
rect 233 54 246 72
rect 335 54 348 72
rect 386 54 399 72
rect 437 54 450 72
rect 488 54 501 72
rect 590 54 603 72
rect 692 54 705 72
rect 743 54 756 72
rect 531 56 561 63
rect 80 112 93 179
rect 131 112 144 129
rect 692 112 705 179
rect 743 112 756 216
rect 114 129 144 136
rect 114 136 121 152
rect 137 136 144 152
rect 182 144 195 258
rect 233 144 246 154
rect 335 144 348 154
rect 386 144 399 154
rect 437 144 450 154
rect 488 144 501 154
rect 590 144 603 154
rect 641 144 654 258
rect 114 152 144 159
rect 233 154 348 167
rect 386 154 450 167
rect 488 154 603 167
rect 131 159 144 216
rect 233 167 246 258
rect 335 167 348 204
rect 386 167 399 258
rect 437 167 450 204
rect 488 167 501 204
rect 590 167 603 258
rect 80 179 110 209
rect 675 179 705 186
rect 675 186 682 202
rect 698 186 705 202
rect 675 202 705 209
rect 335 204 365 211
rect 420 204 450 211
rect 488 204 518 211
rect 80 209 93 216
rect 692 209 705 216
rect 335 211 342 227
rect 358 211 365 227
rect 420 211 427 227
rect 443 211 450 227
rect 488 211 495 227
rect 511 211 518 227
rect 335 227 365 234
rect 420 227 450 234
rect 488 227 518 234
rect 335 234 348 258
rect 437 234 450 258
rect 488 234 501 258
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
rect 538 40 554 56
rect 121 136 137 152
rect 682 186 698 202
rect 342 211 358 227
rect 427 211 443 227
rect 495 211 511 227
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
rect 155 22 171 79
rect 410 22 426 79
rect 665 22 681 79
rect 510 40 538 56
rect 554 40 580 56
rect 510 56 580 98
rect 189 60 392 76
rect 37 74 69 79
rect 751 74 790 79
rect 189 76 205 136
rect 376 76 392 170
rect 37 79 53 95
rect 751 79 767 95
rect 783 79 790 95
rect 37 95 69 254
rect 155 95 171 100
rect 410 95 426 100
rect 665 95 681 100
rect 751 95 790 139
rect 257 116 273 121
rect 308 116 324 121
rect 512 116 528 121
rect 563 116 579 121
rect 116 136 121 152
rect 137 136 205 152
rect 257 137 273 238
rect 308 137 324 312
rect 512 137 528 170
rect 563 137 579 193
rect 716 139 790 165
rect 716 165 732 223
rect 376 170 528 186
rect 87 181 103 227
rect 682 181 698 186
rect 461 186 477 265
rect 563 193 682 202
rect 563 202 698 209
rect 342 206 372 211
rect 413 206 443 211
rect 495 206 525 211
rect 614 209 630 265
rect 358 211 372 227
rect 413 211 427 227
rect 511 211 525 227
rect 87 227 160 238
rect 342 227 372 242
rect 413 227 443 242
rect 495 227 525 250
rect 87 238 273 243
rect 716 239 732 244
rect 143 243 273 254
rect 53 254 69 261
rect 206 254 222 265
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
flabel metal1 342 206 372 242 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel metal1 495 206 525 250 0 FreeSans 0 0 0 0 AN
port 2 nsew signal input
flabel metal1 413 206 443 242 0 FreeSans 0 0 0 0 B
port 3 nsew signal input
flabel metal1 510 40 580 98 0 FreeSans 0 0 0 0 BN
port 4 nsew signal input
flabel metal1 37 100 69 240 0 FreeSans 0 0 0 0 Y
port 5 nsew signal output
flabel metal1 751 74 790 139 0 FreeSans 0 0 0 0 YN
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
