magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 552 417
<< nmos >>
rect 53 60 66 144
rect 104 60 117 144
rect 155 72 168 144
rect 206 72 219 144
rect 309 72 322 144
rect 360 72 373 144
rect 411 60 424 144
rect 462 60 475 144
<< pmos >>
rect 53 264 66 306
rect 104 264 117 306
rect 155 206 168 306
rect 206 264 219 306
rect 309 264 322 306
rect 360 206 373 306
rect 411 264 424 306
rect 462 264 475 306
<< ndiff >>
rect 19 130 53 144
rect 19 114 26 130
rect 42 114 53 130
rect 19 90 53 114
rect 19 74 26 90
rect 42 74 53 90
rect 19 60 53 74
rect 66 60 104 144
rect 117 95 155 144
rect 117 79 128 95
rect 144 79 155 95
rect 117 72 155 79
rect 168 72 206 144
rect 219 137 253 144
rect 219 121 230 137
rect 246 121 253 137
rect 219 95 253 121
rect 219 79 230 95
rect 246 79 253 95
rect 219 72 253 79
rect 275 137 309 144
rect 275 121 282 137
rect 298 121 309 137
rect 275 95 309 121
rect 275 79 282 95
rect 298 79 309 95
rect 275 72 309 79
rect 322 72 360 144
rect 373 95 411 144
rect 373 79 384 95
rect 400 79 411 95
rect 373 72 411 79
rect 117 60 140 72
rect 388 60 411 72
rect 424 60 462 144
rect 475 130 509 144
rect 475 114 486 130
rect 502 114 509 130
rect 475 90 509 114
rect 475 74 486 90
rect 502 74 509 90
rect 475 60 509 74
<< pdiff >>
rect 19 293 53 306
rect 19 277 26 293
rect 42 277 53 293
rect 19 264 53 277
rect 66 293 104 306
rect 66 277 77 293
rect 93 277 104 293
rect 66 264 104 277
rect 117 293 155 306
rect 117 277 128 293
rect 144 277 155 293
rect 117 264 155 277
rect 124 206 155 264
rect 168 293 206 306
rect 168 277 179 293
rect 195 277 206 293
rect 168 264 206 277
rect 219 293 309 306
rect 219 277 256 293
rect 272 277 309 293
rect 219 264 309 277
rect 322 293 360 306
rect 322 277 333 293
rect 349 277 360 293
rect 322 264 360 277
rect 168 206 199 264
rect 329 206 360 264
rect 373 293 411 306
rect 373 277 384 293
rect 400 277 411 293
rect 373 264 411 277
rect 424 293 462 306
rect 424 277 435 293
rect 451 277 462 293
rect 424 264 462 277
rect 475 293 509 306
rect 475 277 486 293
rect 502 277 509 293
rect 475 264 509 277
rect 373 206 404 264
<< ndiffc >>
rect 26 114 42 130
rect 26 74 42 90
rect 128 79 144 95
rect 230 121 246 137
rect 230 79 246 95
rect 282 121 298 137
rect 282 79 298 95
rect 384 79 400 95
rect 486 114 502 130
rect 486 74 502 90
<< pdiffc >>
rect 26 277 42 293
rect 77 277 93 293
rect 128 277 144 293
rect 179 277 195 293
rect 256 277 272 293
rect 333 277 349 293
rect 384 277 400 293
rect 435 277 451 293
rect 486 277 502 293
<< psubdiff >>
rect 0 8 528 15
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
rect 512 -8 528 8
rect 0 -15 528 -8
<< nsubdiff >>
rect 0 386 528 393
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
rect 512 370 528 386
rect 0 363 528 370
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
<< poly >>
rect 155 343 424 356
rect 53 306 66 324
rect 104 306 117 324
rect 155 306 168 343
rect 206 306 219 324
rect 309 306 322 324
rect 360 306 373 324
rect 411 306 424 343
rect 462 306 475 324
rect 53 223 66 264
rect 23 216 66 223
rect 23 200 30 216
rect 46 200 66 216
rect 23 193 66 200
rect 53 144 66 193
rect 104 144 117 264
rect 206 241 219 264
rect 206 234 253 241
rect 206 218 230 234
rect 246 218 253 234
rect 206 211 253 218
rect 155 181 168 206
rect 135 174 168 181
rect 135 158 142 174
rect 158 158 168 174
rect 135 151 168 158
rect 155 144 168 151
rect 206 144 219 211
rect 309 207 322 264
rect 275 200 322 207
rect 275 184 282 200
rect 298 184 322 200
rect 275 177 322 184
rect 309 144 322 177
rect 360 181 373 206
rect 360 174 393 181
rect 360 158 370 174
rect 386 158 393 174
rect 360 151 393 158
rect 360 144 373 151
rect 411 144 424 264
rect 462 223 475 264
rect 462 216 505 223
rect 462 200 482 216
rect 498 200 505 216
rect 462 193 505 200
rect 462 144 475 193
rect 53 42 66 60
rect 104 36 117 60
rect 155 54 168 72
rect 206 54 219 72
rect 309 54 322 72
rect 360 36 373 72
rect 411 42 424 60
rect 462 42 475 60
rect 104 22 373 36
<< polycont >>
rect 30 200 46 216
rect 230 218 246 234
rect 142 158 158 174
rect 282 184 298 200
rect 370 158 386 174
rect 482 200 498 216
<< metal1 >>
rect 0 386 528 400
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
rect 512 370 528 386
rect 0 356 528 370
rect 26 293 42 356
rect 26 272 42 277
rect 77 293 93 298
rect 19 216 59 246
rect 19 200 30 216
rect 46 200 59 216
rect 19 192 59 200
rect 77 174 93 277
rect 128 293 144 356
rect 128 272 144 277
rect 179 293 195 298
rect 110 210 140 240
rect 179 200 195 277
rect 256 293 272 356
rect 256 272 272 277
rect 333 293 349 298
rect 333 234 349 277
rect 384 293 400 356
rect 384 272 400 277
rect 435 293 451 298
rect 225 218 230 234
rect 246 218 349 234
rect 179 184 282 200
rect 298 184 303 200
rect 142 174 158 179
rect 26 158 142 174
rect 26 130 42 158
rect 142 153 158 158
rect 179 166 195 184
rect 333 166 349 218
rect 179 150 246 166
rect 26 90 42 114
rect 230 137 246 150
rect 26 69 42 74
rect 128 95 144 100
rect 128 22 144 79
rect 230 95 246 121
rect 230 74 246 79
rect 282 150 349 166
rect 370 174 386 179
rect 435 174 451 277
rect 486 293 502 356
rect 486 272 502 277
rect 469 216 509 246
rect 469 200 482 216
rect 498 200 509 216
rect 469 192 509 200
rect 386 158 502 174
rect 370 153 386 158
rect 282 137 298 150
rect 282 95 298 121
rect 486 130 502 158
rect 282 74 298 79
rect 384 95 400 100
rect 384 22 400 79
rect 486 90 502 114
rect 486 69 502 74
rect 0 8 528 22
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
rect 512 -8 528 8
rect 0 -22 528 -8
<< labels >>
flabel metal1 19 192 59 246 0 FreeSans 0 0 0 0 D
port 1 nsew signal input
flabel metal1 469 192 509 246 0 FreeSans 0 0 0 0 DN
port 2 nsew signal input
flabel metal1 179 200 195 298 0 FreeSans 0 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 356 528 400 0 FreeSans 0 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -22 528 22 0 FreeSans 0 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 528 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 535 360 -7 -18 535 18
<< end >>
