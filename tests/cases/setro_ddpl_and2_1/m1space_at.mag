magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 936 417
<< nmos >>
rect 45 48 58 98
rect 96 48 109 98
rect 147 48 160 98
rect 198 48 211 132
rect 249 48 262 132
rect 374 48 387 132
rect 427 48 440 132
rect 478 48 491 132
rect 529 48 542 132
rect 631 48 644 132
rect 682 48 695 132
rect 733 48 746 98
rect 784 48 797 98
rect 835 48 848 98
<< pmos >>
rect 45 246 58 330
rect 96 246 109 330
rect 147 246 160 330
rect 198 288 211 330
rect 249 288 262 330
rect 374 288 387 330
rect 427 288 440 330
rect 478 288 491 330
rect 529 288 542 330
rect 631 288 644 330
rect 682 288 695 330
rect 733 246 746 330
rect 784 246 797 330
rect 835 246 848 330
<< ndiff >>
rect 167 98 198 132
rect 11 71 45 98
rect 11 55 18 71
rect 34 55 45 71
rect 11 48 45 55
rect 58 48 96 98
rect 109 48 147 98
rect 160 71 198 98
rect 160 55 171 71
rect 187 55 198 71
rect 160 48 198 55
rect 211 48 249 132
rect 262 105 296 132
rect 262 89 273 105
rect 289 89 296 105
rect 262 48 296 89
rect 340 105 374 132
rect 340 89 347 105
rect 363 89 374 105
rect 340 48 374 89
rect 387 48 427 132
rect 440 71 478 132
rect 440 55 451 71
rect 467 55 478 71
rect 440 48 478 55
rect 491 48 529 132
rect 542 125 576 132
rect 542 109 553 125
rect 569 109 576 125
rect 542 48 576 109
rect 597 105 631 132
rect 597 89 604 105
rect 620 89 631 105
rect 597 48 631 89
rect 644 48 682 132
rect 695 98 726 132
rect 695 71 733 98
rect 695 55 706 71
rect 722 55 733 71
rect 695 48 733 55
rect 746 48 784 98
rect 797 48 835 98
rect 848 71 882 98
rect 848 55 859 71
rect 875 55 882 71
rect 848 48 882 55
<< pdiff >>
rect 11 269 45 330
rect 11 253 18 269
rect 34 253 45 269
rect 11 246 45 253
rect 58 323 96 330
rect 58 307 69 323
rect 85 307 96 323
rect 58 246 96 307
rect 109 269 147 330
rect 109 253 120 269
rect 136 253 147 269
rect 109 246 147 253
rect 160 323 198 330
rect 160 307 171 323
rect 187 307 198 323
rect 160 288 198 307
rect 211 311 249 330
rect 211 295 222 311
rect 238 295 249 311
rect 211 288 249 295
rect 262 323 374 330
rect 262 307 310 323
rect 326 307 374 323
rect 262 288 374 307
rect 387 311 427 330
rect 387 295 398 311
rect 414 295 427 311
rect 387 288 427 295
rect 440 323 478 330
rect 440 307 451 323
rect 467 307 478 323
rect 440 288 478 307
rect 491 311 529 330
rect 491 295 502 311
rect 518 295 529 311
rect 491 288 529 295
rect 542 323 631 330
rect 542 307 553 323
rect 569 307 631 323
rect 542 288 631 307
rect 644 311 682 330
rect 644 295 655 311
rect 671 295 682 311
rect 644 288 682 295
rect 695 323 733 330
rect 695 307 706 323
rect 722 307 733 323
rect 695 288 733 307
rect 160 246 191 288
rect 702 246 733 288
rect 746 269 784 330
rect 746 253 757 269
rect 773 253 784 269
rect 746 246 784 253
rect 797 323 835 330
rect 797 307 808 323
rect 824 307 835 323
rect 797 246 835 307
rect 848 269 882 330
rect 848 253 859 269
rect 875 253 882 269
rect 848 246 882 253
<< ndiffc >>
rect 18 55 34 71
rect 171 55 187 71
rect 273 89 289 105
rect 347 89 363 105
rect 451 55 467 71
rect 553 109 569 125
rect 604 89 620 105
rect 706 55 722 71
rect 859 55 875 71
<< pdiffc >>
rect 18 253 34 269
rect 69 307 85 323
rect 120 253 136 269
rect 171 307 187 323
rect 222 295 238 311
rect 310 307 326 323
rect 398 295 414 311
rect 451 307 467 323
rect 502 295 518 311
rect 553 307 569 323
rect 655 295 671 311
rect 706 307 722 323
rect 757 253 773 269
rect 808 307 824 323
rect 859 253 875 269
<< psubdiff >>
rect 0 8 912 15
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
rect 800 -8 832 8
rect 848 -8 880 8
rect 896 -8 912 8
rect 0 -15 912 -8
<< nsubdiff >>
rect 0 386 912 393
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
rect 800 370 832 386
rect 848 370 880 386
rect 896 370 912 386
rect 0 363 912 370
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
rect 832 -8 848 8
rect 880 -8 896 8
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
rect 832 370 848 386
rect 880 370 896 386
<< poly >>
rect 45 330 58 348
rect 96 330 109 348
rect 147 330 160 348
rect 198 330 211 348
rect 249 330 262 348
rect 374 330 387 348
rect 427 330 440 348
rect 478 330 491 348
rect 529 337 644 350
rect 529 330 542 337
rect 631 330 644 337
rect 682 330 695 348
rect 733 330 746 348
rect 784 330 797 348
rect 835 330 848 348
rect 45 169 58 246
rect 96 228 109 246
rect 147 237 160 246
rect 147 230 180 237
rect 147 228 157 230
rect 96 215 157 228
rect 45 162 76 169
rect 45 146 53 162
rect 69 146 76 162
rect 45 139 76 146
rect 45 98 58 139
rect 96 98 109 215
rect 147 214 157 215
rect 173 214 180 230
rect 147 207 180 214
rect 147 98 160 207
rect 198 169 211 288
rect 249 234 262 288
rect 297 244 327 251
rect 297 234 304 244
rect 249 228 304 234
rect 320 234 327 244
rect 374 234 387 288
rect 320 228 387 234
rect 249 221 387 228
rect 190 162 220 169
rect 190 146 197 162
rect 213 146 220 162
rect 190 139 220 146
rect 198 132 211 139
rect 249 132 262 221
rect 303 196 333 203
rect 303 180 310 196
rect 326 180 333 196
rect 303 173 333 180
rect 312 112 325 173
rect 374 132 387 221
rect 427 237 440 288
rect 427 230 460 237
rect 427 214 437 230
rect 453 214 460 230
rect 427 207 460 214
rect 427 132 440 207
rect 478 169 491 288
rect 470 162 500 169
rect 470 146 477 162
rect 493 146 500 162
rect 470 139 500 146
rect 478 132 491 139
rect 529 132 542 288
rect 631 271 644 288
rect 560 264 590 271
rect 560 248 567 264
rect 583 248 590 264
rect 560 241 590 248
rect 609 264 644 271
rect 609 248 616 264
rect 632 248 644 264
rect 609 241 644 248
rect 569 169 582 241
rect 560 162 590 169
rect 560 146 567 162
rect 583 146 590 162
rect 560 139 590 146
rect 631 132 644 241
rect 682 237 695 288
rect 664 230 695 237
rect 664 214 671 230
rect 687 214 695 230
rect 664 207 695 214
rect 682 132 695 207
rect 733 203 746 246
rect 713 196 746 203
rect 713 180 720 196
rect 736 180 746 196
rect 713 173 746 180
rect 303 105 333 112
rect 303 89 310 105
rect 326 89 333 105
rect 303 82 333 89
rect 733 98 746 173
rect 784 169 797 246
rect 835 203 848 246
rect 815 196 848 203
rect 815 180 822 196
rect 838 180 848 196
rect 815 173 848 180
rect 764 162 797 169
rect 764 146 771 162
rect 787 146 797 162
rect 764 139 797 146
rect 784 98 797 139
rect 835 98 848 173
rect 45 30 58 48
rect 96 30 109 48
rect 147 30 160 48
rect 198 30 211 48
rect 249 30 262 48
rect 374 30 387 48
rect 427 30 440 48
rect 478 30 491 48
rect 529 30 542 48
rect 631 30 644 48
rect 682 30 695 48
rect 733 30 746 48
rect 784 30 797 48
rect 835 30 848 48
<< polycont >>
rect 53 146 69 162
rect 157 214 173 230
rect 304 228 320 244
rect 197 146 213 162
rect 310 180 326 196
rect 437 214 453 230
rect 477 146 493 162
rect 567 248 583 264
rect 616 248 632 264
rect 567 146 583 162
rect 671 214 687 230
rect 720 180 736 196
rect 310 89 326 105
rect 822 180 838 196
rect 771 146 787 162
<< metal1 >>
rect 0 386 912 400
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
rect 800 370 832 386
rect 848 370 880 386
rect 896 370 912 386
rect 0 356 912 370
rect 64 323 90 356
rect 64 307 69 323
rect 85 307 90 323
rect 171 323 187 356
rect 305 323 331 356
rect 12 269 35 274
rect 12 253 18 269
rect 34 253 120 269
rect 136 253 141 269
rect 12 71 35 253
rect 171 230 187 307
rect 152 214 157 230
rect 173 214 187 230
rect 222 311 238 316
rect 305 307 310 323
rect 326 307 331 323
rect 446 323 472 356
rect 398 311 414 316
rect 222 196 238 295
rect 446 307 451 323
rect 467 307 472 323
rect 553 323 569 356
rect 502 311 518 316
rect 256 244 380 270
rect 256 228 304 244
rect 320 228 380 244
rect 256 214 380 228
rect 398 196 414 295
rect 553 302 569 307
rect 432 230 484 284
rect 502 264 518 295
rect 587 282 637 338
rect 706 323 722 356
rect 606 264 637 282
rect 502 248 567 264
rect 583 248 588 264
rect 606 248 616 264
rect 632 248 637 264
rect 655 311 671 316
rect 803 323 829 356
rect 803 307 808 323
rect 824 307 829 323
rect 706 302 722 307
rect 655 264 671 295
rect 859 269 901 274
rect 655 248 726 264
rect 752 253 757 269
rect 773 253 859 269
rect 875 253 901 269
rect 710 230 726 248
rect 432 214 437 230
rect 453 214 671 230
rect 687 214 692 230
rect 710 214 824 230
rect 808 201 824 214
rect 808 196 838 201
rect 53 180 238 196
rect 305 180 310 196
rect 326 180 720 196
rect 736 180 741 196
rect 808 180 822 196
rect 53 162 69 180
rect 808 175 838 180
rect 771 162 787 167
rect 192 146 197 162
rect 213 146 477 162
rect 493 146 522 162
rect 53 128 69 146
rect 53 112 289 128
rect 273 105 289 112
rect 12 55 18 71
rect 34 55 35 71
rect 12 50 35 55
rect 118 45 148 85
rect 273 84 289 89
rect 310 105 363 110
rect 326 89 347 105
rect 432 89 522 146
rect 553 146 567 162
rect 583 146 771 162
rect 553 125 569 146
rect 771 141 787 146
rect 553 104 569 109
rect 808 105 824 175
rect 599 89 604 105
rect 620 89 824 105
rect 310 84 363 89
rect 859 71 901 253
rect 166 55 171 71
rect 187 55 192 71
rect 166 22 192 55
rect 446 55 451 71
rect 467 55 472 71
rect 446 22 472 55
rect 701 55 706 71
rect 722 55 727 71
rect 701 22 727 55
rect 875 55 901 71
rect 859 50 901 55
rect 0 8 912 22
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
rect 800 -8 832 8
rect 848 -8 880 8
rect 896 -8 912 8
rect 0 -22 912 -8
<< labels >>
flabel metal1 256 214 380 270 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel metal1 587 282 637 338 0 FreeSans 0 0 0 0 AN
port 2 nsew signal input
flabel metal1 432 89 522 162 0 FreeSans 0 0 0 0 B
port 3 nsew signal input
flabel metal1 432 214 484 284 0 FreeSans 0 0 0 0 BN
port 4 nsew signal input
flabel metal1 12 50 35 274 0 FreeSans 0 0 0 0 Y
port 5 nsew signal output
flabel metal1 859 50 901 274 0 FreeSans 0 0 0 0 YN
port 6 nsew signal output
flabel metal1 0 356 912 400 0 FreeSans 0 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -22 912 22 0 FreeSans 0 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 912 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 919 360 -7 -18 919 18
<< end >>
