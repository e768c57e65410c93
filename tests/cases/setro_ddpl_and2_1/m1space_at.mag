magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 888 417
<< nmos >>
rect 45 48 58 98
rect 96 48 109 98
rect 147 48 160 98
rect 198 48 211 132
rect 229 48 242 132
rect 354 48 367 132
rect 398 48 411 132
rect 449 48 462 132
rect 500 48 513 132
rect 602 48 615 132
rect 653 48 666 132
rect 704 48 717 98
rect 755 48 768 98
rect 806 48 819 98
<< pmos >>
rect 45 246 58 330
rect 96 246 109 330
rect 147 246 160 330
rect 198 288 211 330
rect 249 288 262 330
rect 345 288 358 330
rect 398 288 411 330
rect 449 288 462 330
rect 500 288 513 330
rect 602 288 615 330
rect 653 288 666 330
rect 704 246 717 330
rect 755 246 768 330
rect 806 246 819 330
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
rect 211 48 229 132
rect 242 105 276 132
rect 242 89 253 105
rect 269 89 276 105
rect 242 48 276 89
rect 320 105 354 132
rect 320 89 327 105
rect 343 89 354 105
rect 320 48 354 89
rect 367 48 398 132
rect 411 71 449 132
rect 411 55 422 71
rect 438 55 449 71
rect 411 48 449 55
rect 462 48 500 132
rect 513 125 547 132
rect 513 109 524 125
rect 540 109 547 125
rect 513 48 547 109
rect 568 105 602 132
rect 568 89 575 105
rect 591 89 602 105
rect 568 48 602 89
rect 615 48 653 132
rect 666 98 697 132
rect 666 71 704 98
rect 666 55 677 71
rect 693 55 704 71
rect 666 48 704 55
rect 717 48 755 98
rect 768 48 806 98
rect 819 71 853 98
rect 819 55 830 71
rect 846 55 853 71
rect 819 48 853 55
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
rect 262 323 345 330
rect 262 307 281 323
rect 297 307 345 323
rect 262 288 345 307
rect 358 311 398 330
rect 358 295 369 311
rect 385 295 398 311
rect 358 288 398 295
rect 411 323 449 330
rect 411 307 422 323
rect 438 307 449 323
rect 411 288 449 307
rect 462 311 500 330
rect 462 295 473 311
rect 489 295 500 311
rect 462 288 500 295
rect 513 323 602 330
rect 513 307 524 323
rect 540 307 602 323
rect 513 288 602 307
rect 615 311 653 330
rect 615 295 626 311
rect 642 295 653 311
rect 615 288 653 295
rect 666 323 704 330
rect 666 307 677 323
rect 693 307 704 323
rect 666 288 704 307
rect 160 246 191 288
rect 673 246 704 288
rect 717 269 755 330
rect 717 253 728 269
rect 744 253 755 269
rect 717 246 755 253
rect 768 323 806 330
rect 768 307 779 323
rect 795 307 806 323
rect 768 246 806 307
rect 819 269 853 330
rect 819 253 830 269
rect 846 253 853 269
rect 819 246 853 253
<< ndiffc >>
rect 18 55 34 71
rect 171 55 187 71
rect 253 89 269 105
rect 327 89 343 105
rect 422 55 438 71
rect 524 109 540 125
rect 575 89 591 105
rect 677 55 693 71
rect 830 55 846 71
<< pdiffc >>
rect 18 253 34 269
rect 69 307 85 323
rect 120 253 136 269
rect 171 307 187 323
rect 222 295 238 311
rect 281 307 297 323
rect 369 295 385 311
rect 422 307 438 323
rect 473 295 489 311
rect 524 307 540 323
rect 626 295 642 311
rect 677 307 693 323
rect 728 253 744 269
rect 779 307 795 323
rect 830 253 846 269
<< psubdiff >>
rect 0 8 864 15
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
rect 848 -8 864 8
rect 0 -15 864 -8
<< nsubdiff >>
rect 0 386 864 393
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
rect 848 370 864 386
rect 0 363 864 370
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
<< poly >>
rect 45 330 58 348
rect 96 330 109 348
rect 147 330 160 348
rect 198 330 211 348
rect 249 330 262 348
rect 345 330 358 348
rect 398 330 411 348
rect 449 330 462 348
rect 500 337 615 350
rect 500 330 513 337
rect 602 330 615 337
rect 653 330 666 348
rect 704 330 717 348
rect 755 330 768 348
rect 806 330 819 348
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
rect 181 162 211 169
rect 249 234 262 288
rect 283 244 313 251
rect 283 234 290 244
rect 249 228 290 234
rect 306 234 313 244
rect 345 234 358 288
rect 306 228 358 234
rect 249 221 358 228
rect 249 163 262 221
rect 283 196 313 203
rect 283 180 290 196
rect 306 180 313 196
rect 283 173 313 180
rect 181 146 188 162
rect 204 146 211 162
rect 181 139 211 146
rect 198 132 211 139
rect 229 150 262 163
rect 229 132 242 150
rect 292 112 305 173
rect 345 163 358 221
rect 398 237 411 288
rect 398 230 431 237
rect 398 214 408 230
rect 424 214 431 230
rect 398 207 431 214
rect 345 150 367 163
rect 354 132 367 150
rect 398 132 411 207
rect 449 169 462 288
rect 441 162 471 169
rect 441 146 448 162
rect 464 146 471 162
rect 441 139 471 146
rect 449 132 462 139
rect 500 132 513 288
rect 602 271 615 288
rect 531 264 561 271
rect 531 248 538 264
rect 554 248 561 264
rect 531 241 561 248
rect 580 264 615 271
rect 580 248 587 264
rect 603 248 615 264
rect 580 241 615 248
rect 540 169 553 241
rect 531 162 561 169
rect 531 146 538 162
rect 554 146 561 162
rect 531 139 561 146
rect 602 132 615 241
rect 653 237 666 288
rect 635 230 666 237
rect 635 214 642 230
rect 658 214 666 230
rect 635 207 666 214
rect 653 132 666 207
rect 704 203 717 246
rect 684 196 717 203
rect 684 180 691 196
rect 707 180 717 196
rect 684 173 717 180
rect 283 105 313 112
rect 283 89 290 105
rect 306 89 313 105
rect 283 82 313 89
rect 704 98 717 173
rect 755 169 768 246
rect 806 203 819 246
rect 786 196 819 203
rect 786 180 793 196
rect 809 180 819 196
rect 786 173 819 180
rect 735 162 768 169
rect 735 146 742 162
rect 758 146 768 162
rect 735 139 768 146
rect 755 98 768 139
rect 806 98 819 173
rect 45 30 58 48
rect 96 30 109 48
rect 147 30 160 48
rect 198 30 211 48
rect 229 30 242 48
rect 354 30 367 48
rect 398 30 411 48
rect 449 30 462 48
rect 500 30 513 48
rect 602 30 615 48
rect 653 30 666 48
rect 704 30 717 48
rect 755 30 768 48
rect 806 30 819 48
<< polycont >>
rect 53 146 69 162
rect 157 214 173 230
rect 290 228 306 244
rect 290 180 306 196
rect 188 146 204 162
rect 408 214 424 230
rect 448 146 464 162
rect 538 248 554 264
rect 587 248 603 264
rect 538 146 554 162
rect 642 214 658 230
rect 691 180 707 196
rect 290 89 306 105
rect 793 180 809 196
rect 742 146 758 162
<< metal1 >>
rect 0 386 864 400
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
rect 848 370 864 386
rect 0 356 864 370
rect 64 323 90 356
rect 64 307 69 323
rect 85 307 90 323
rect 171 323 187 356
rect 276 323 302 356
rect 12 269 35 274
rect 12 253 18 269
rect 34 253 120 269
rect 136 253 141 269
rect 12 71 35 253
rect 171 230 187 307
rect 152 214 157 230
rect 173 214 187 230
rect 222 311 238 316
rect 276 307 281 323
rect 297 307 302 323
rect 417 323 443 356
rect 369 311 385 316
rect 222 196 238 295
rect 417 307 422 323
rect 438 307 443 323
rect 524 323 540 356
rect 473 311 489 316
rect 256 244 351 270
rect 256 228 290 244
rect 306 228 351 244
rect 369 196 385 295
rect 524 302 540 307
rect 403 230 455 284
rect 473 264 489 295
rect 558 282 608 338
rect 677 323 693 356
rect 577 264 608 282
rect 473 248 538 264
rect 554 248 559 264
rect 577 248 587 264
rect 603 248 608 264
rect 626 311 642 316
rect 774 323 800 356
rect 774 307 779 323
rect 795 307 800 323
rect 677 302 693 307
rect 626 264 642 295
rect 830 269 853 274
rect 626 248 697 264
rect 723 253 728 269
rect 744 253 830 269
rect 846 253 853 269
rect 681 230 697 248
rect 403 214 408 230
rect 424 214 642 230
rect 658 214 663 230
rect 681 214 795 230
rect 779 201 795 214
rect 779 196 809 201
rect 53 180 238 196
rect 276 180 290 196
rect 306 180 691 196
rect 707 180 712 196
rect 779 180 793 196
rect 53 162 69 180
rect 779 175 809 180
rect 742 162 758 167
rect 183 146 188 162
rect 204 146 448 162
rect 464 146 493 162
rect 53 128 69 146
rect 53 112 269 128
rect 253 105 269 112
rect 12 55 18 71
rect 34 55 35 71
rect 12 50 35 55
rect 118 45 148 85
rect 253 84 269 89
rect 290 105 343 110
rect 306 89 327 105
rect 403 89 493 146
rect 524 146 538 162
rect 554 152 575 162
rect 554 146 742 152
rect 524 136 758 146
rect 524 125 540 136
rect 524 104 540 109
rect 779 105 795 175
rect 570 89 575 105
rect 591 89 795 105
rect 290 84 343 89
rect 830 71 853 253
rect 166 55 171 71
rect 187 55 192 71
rect 166 22 192 55
rect 417 55 422 71
rect 438 55 443 71
rect 417 22 443 55
rect 672 55 677 71
rect 693 55 698 71
rect 672 22 698 55
rect 846 55 853 71
rect 830 50 853 55
rect 0 8 864 22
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
rect 848 -8 864 8
rect 0 -22 864 -8
<< labels >>
flabel metal1 256 228 351 270 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel metal1 558 282 608 338 0 FreeSans 0 0 0 0 AN
port 2 nsew signal input
flabel metal1 403 89 493 162 0 FreeSans 0 0 0 0 B
port 3 nsew signal input
flabel metal1 403 214 455 284 0 FreeSans 0 0 0 0 BN
port 4 nsew signal input
flabel metal1 12 50 35 274 0 FreeSans 0 0 0 0 Y
port 5 nsew signal output
flabel metal1 830 50 853 274 0 FreeSans 0 0 0 0 YN
port 6 nsew signal output
flabel metal1 0 356 864 400 0 FreeSans 0 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -22 864 22 0 FreeSans 0 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 864 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 871 360 -7 -18 871 18
<< end >>
