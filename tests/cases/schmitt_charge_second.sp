* second simulation of the input charge of tecapa_schmitt_1 over the whole swing, pin A falling
* and rising at tt at every point of the kit's index, 7 slews by 7 loads: a fixed deck, written
* apart from the characteriser's templates and code to the Characterisation method, section Input
* edge, and the datasheet of tecapa_schmitt_1, section Charge over the whole swing. Its test fills
* each placeholder in double braces from the library's input edge in decks/input_edge.csv, with a
* row added at every fiftieth of the slew between the 20 and 80 % crossings: the points of the
* source, or the instant a wait after its last point.
* A is the input edge from its first point at 0.1 ns, scaled so that its 20 to 80 % time is the
* slew, rising from 0 to 1.2 V or mirrored. Each transient runs for at least twice the project's
* run of 0.1 ns + the source's duration + 1 ns + 25 ns per pF of load, with a largest step of a
* 400th of its run, and writes time, i(va), v(a) and v(y) to the file EDGE_SLEW_LOAD, from which
* the test integrates i(va).
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option chgtol=1e-16

vdd VDD 0 1.2
vss VSS 0 0
va a 0 pwl(0 0 1 0)
cy y 0 1f
x1 y a VDD VSS tecapa_schmitt_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* A falling
alter @va[pwl] = [ {{source fall 0.1 0.0186 1.2}} ]
alter cy 1f
tran 5.97p {{after 0.1 0.0186 2.219}} 0 5.97p
wrdata fall_0.0186_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0186 1.2}} ]
alter cy 23.4f
tran 8.77p {{after 0.1 0.0186 3.339}} 0 8.77p
wrdata fall_0.0186_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0186 1.2}} ]
alter cy 39f
tran 10.7p {{after 0.1 0.0186 4.119}} 0 10.7p
wrdata fall_0.0186_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0186 1.2}} ]
alter cy 64.8f
tran 13.9p {{after 0.1 0.0186 5.409}} 0 13.9p
wrdata fall_0.0186_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0186 1.2}} ]
alter cy 108f
tran 19.3p {{after 0.1 0.0186 7.569}} 0 19.3p
wrdata fall_0.0186_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0186 1.2}} ]
alter cy 180f
tran 28.3p {{after 0.1 0.0186 11.169}} 0 28.3p
wrdata fall_0.0186_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0186 1.2}} ]
alter cy 300f
tran 43.3p {{after 0.1 0.0186 17.169}} 0 43.3p
wrdata fall_0.0186_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0966 1.2}} ]
alter cy 1f
tran 7.41p {{after 0.1 0.0966 2.508}} 0 7.41p
wrdata fall_0.0966_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0966 1.2}} ]
alter cy 23.4f
tran 10.2p {{after 0.1 0.0966 3.628}} 0 10.2p
wrdata fall_0.0966_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0966 1.2}} ]
alter cy 39f
tran 12.2p {{after 0.1 0.0966 4.408}} 0 12.2p
wrdata fall_0.0966_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0966 1.2}} ]
alter cy 64.8f
tran 15.4p {{after 0.1 0.0966 5.698}} 0 15.4p
wrdata fall_0.0966_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0966 1.2}} ]
alter cy 108f
tran 20.8p {{after 0.1 0.0966 7.858}} 0 20.8p
wrdata fall_0.0966_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0966 1.2}} ]
alter cy 180f
tran 29.8p {{after 0.1 0.0966 11.458}} 0 29.8p
wrdata fall_0.0966_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.0966 1.2}} ]
alter cy 300f
tran 44.8p {{after 0.1 0.0966 17.458}} 0 44.8p
wrdata fall_0.0966_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.174 1.2}} ]
alter cy 1f
tran 8.83p {{after 0.1 0.174 2.794}} 0 8.83p
wrdata fall_0.174_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.174 1.2}} ]
alter cy 23.4f
tran 11.6p {{after 0.1 0.174 3.914}} 0 11.6p
wrdata fall_0.174_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.174 1.2}} ]
alter cy 39f
tran 13.6p {{after 0.1 0.174 4.694}} 0 13.6p
wrdata fall_0.174_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.174 1.2}} ]
alter cy 64.8f
tran 16.8p {{after 0.1 0.174 5.984}} 0 16.8p
wrdata fall_0.174_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.174 1.2}} ]
alter cy 108f
tran 22.2p {{after 0.1 0.174 8.144}} 0 22.2p
wrdata fall_0.174_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.174 1.2}} ]
alter cy 180f
tran 31.2p {{after 0.1 0.174 11.744}} 0 31.2p
wrdata fall_0.174_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.174 1.2}} ]
alter cy 300f
tran 46.2p {{after 0.1 0.174 17.744}} 0 46.2p
wrdata fall_0.174_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.3294 1.2}} ]
alter cy 1f
tran 11.7p {{after 0.1 0.3294 3.369}} 0 11.7p
wrdata fall_0.3294_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.3294 1.2}} ]
alter cy 23.4f
tran 14.5p {{after 0.1 0.3294 4.489}} 0 14.5p
wrdata fall_0.3294_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.3294 1.2}} ]
alter cy 39f
tran 16.4p {{after 0.1 0.3294 5.269}} 0 16.4p
wrdata fall_0.3294_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.3294 1.2}} ]
alter cy 64.8f
tran 19.7p {{after 0.1 0.3294 6.559}} 0 19.7p
wrdata fall_0.3294_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.3294 1.2}} ]
alter cy 108f
tran 25.1p {{after 0.1 0.3294 8.719}} 0 25.1p
wrdata fall_0.3294_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.3294 1.2}} ]
alter cy 180f
tran 34.1p {{after 0.1 0.3294 12.319}} 0 34.1p
wrdata fall_0.3294_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.3294 1.2}} ]
alter cy 300f
tran 49.1p {{after 0.1 0.3294 18.319}} 0 49.1p
wrdata fall_0.3294_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.6408 1.2}} ]
alter cy 1f
tran 17.4p {{after 0.1 0.6408 4.521}} 0 17.4p
wrdata fall_0.6408_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.6408 1.2}} ]
alter cy 23.4f
tran 20.2p {{after 0.1 0.6408 5.641}} 0 20.2p
wrdata fall_0.6408_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.6408 1.2}} ]
alter cy 39f
tran 22.2p {{after 0.1 0.6408 6.421}} 0 22.2p
wrdata fall_0.6408_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.6408 1.2}} ]
alter cy 64.8f
tran 25.4p {{after 0.1 0.6408 7.711}} 0 25.4p
wrdata fall_0.6408_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.6408 1.2}} ]
alter cy 108f
tran 30.8p {{after 0.1 0.6408 9.871}} 0 30.8p
wrdata fall_0.6408_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.6408 1.2}} ]
alter cy 180f
tran 39.8p {{after 0.1 0.6408 13.471}} 0 39.8p
wrdata fall_0.6408_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 0.6408 1.2}} ]
alter cy 300f
tran 54.8p {{after 0.1 0.6408 19.471}} 0 54.8p
wrdata fall_0.6408_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 1.263 1.2}} ]
alter cy 1f
tran 28.9p {{after 0.1 1.263 6.824}} 0 28.9p
wrdata fall_1.263_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 1.263 1.2}} ]
alter cy 23.4f
tran 31.7p {{after 0.1 1.263 7.944}} 0 31.7p
wrdata fall_1.263_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 1.263 1.2}} ]
alter cy 39f
tran 33.6p {{after 0.1 1.263 8.724}} 0 33.6p
wrdata fall_1.263_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 1.263 1.2}} ]
alter cy 64.8f
tran 36.9p {{after 0.1 1.263 10.014}} 0 36.9p
wrdata fall_1.263_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 1.263 1.2}} ]
alter cy 108f
tran 42.3p {{after 0.1 1.263 12.174}} 0 42.3p
wrdata fall_1.263_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 1.263 1.2}} ]
alter cy 180f
tran 51.3p {{after 0.1 1.263 15.774}} 0 51.3p
wrdata fall_1.263_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 1.263 1.2}} ]
alter cy 300f
tran 66.3p {{after 0.1 1.263 21.774}} 0 66.3p
wrdata fall_1.263_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 2.5074 1.2}} ]
alter cy 1f
tran 51.8p {{after 0.1 2.5074 11.428}} 0 51.8p
wrdata fall_2.5074_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 2.5074 1.2}} ]
alter cy 23.4f
tran 54.6p {{after 0.1 2.5074 12.548}} 0 54.6p
wrdata fall_2.5074_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 2.5074 1.2}} ]
alter cy 39f
tran 56.5p {{after 0.1 2.5074 13.328}} 0 56.5p
wrdata fall_2.5074_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 2.5074 1.2}} ]
alter cy 64.8f
tran 59.8p {{after 0.1 2.5074 14.618}} 0 59.8p
wrdata fall_2.5074_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 2.5074 1.2}} ]
alter cy 108f
tran 65.2p {{after 0.1 2.5074 16.778}} 0 65.2p
wrdata fall_2.5074_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 2.5074 1.2}} ]
alter cy 180f
tran 74.2p {{after 0.1 2.5074 20.378}} 0 74.2p
wrdata fall_2.5074_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source fall 0.1 2.5074 1.2}} ]
alter cy 300f
tran 89.2p {{after 0.1 2.5074 26.378}} 0 89.2p
wrdata fall_2.5074_0.3 i(va) v(a) v(y)
destroy all

* A rising
alter @va[pwl] = [ {{source rise 0.1 0.0186 1.2}} ]
alter cy 1f
tran 5.97p {{after 0.1 0.0186 2.219}} 0 5.97p
wrdata rise_0.0186_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0186 1.2}} ]
alter cy 23.4f
tran 8.77p {{after 0.1 0.0186 3.339}} 0 8.77p
wrdata rise_0.0186_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0186 1.2}} ]
alter cy 39f
tran 10.7p {{after 0.1 0.0186 4.119}} 0 10.7p
wrdata rise_0.0186_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0186 1.2}} ]
alter cy 64.8f
tran 13.9p {{after 0.1 0.0186 5.409}} 0 13.9p
wrdata rise_0.0186_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0186 1.2}} ]
alter cy 108f
tran 19.3p {{after 0.1 0.0186 7.569}} 0 19.3p
wrdata rise_0.0186_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0186 1.2}} ]
alter cy 180f
tran 28.3p {{after 0.1 0.0186 11.169}} 0 28.3p
wrdata rise_0.0186_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0186 1.2}} ]
alter cy 300f
tran 43.3p {{after 0.1 0.0186 17.169}} 0 43.3p
wrdata rise_0.0186_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0966 1.2}} ]
alter cy 1f
tran 7.41p {{after 0.1 0.0966 2.508}} 0 7.41p
wrdata rise_0.0966_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0966 1.2}} ]
alter cy 23.4f
tran 10.2p {{after 0.1 0.0966 3.628}} 0 10.2p
wrdata rise_0.0966_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0966 1.2}} ]
alter cy 39f
tran 12.2p {{after 0.1 0.0966 4.408}} 0 12.2p
wrdata rise_0.0966_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0966 1.2}} ]
alter cy 64.8f
tran 15.4p {{after 0.1 0.0966 5.698}} 0 15.4p
wrdata rise_0.0966_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0966 1.2}} ]
alter cy 108f
tran 20.8p {{after 0.1 0.0966 7.858}} 0 20.8p
wrdata rise_0.0966_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0966 1.2}} ]
alter cy 180f
tran 29.8p {{after 0.1 0.0966 11.458}} 0 29.8p
wrdata rise_0.0966_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.0966 1.2}} ]
alter cy 300f
tran 44.8p {{after 0.1 0.0966 17.458}} 0 44.8p
wrdata rise_0.0966_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.174 1.2}} ]
alter cy 1f
tran 8.83p {{after 0.1 0.174 2.794}} 0 8.83p
wrdata rise_0.174_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.174 1.2}} ]
alter cy 23.4f
tran 11.6p {{after 0.1 0.174 3.914}} 0 11.6p
wrdata rise_0.174_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.174 1.2}} ]
alter cy 39f
tran 13.6p {{after 0.1 0.174 4.694}} 0 13.6p
wrdata rise_0.174_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.174 1.2}} ]
alter cy 64.8f
tran 16.8p {{after 0.1 0.174 5.984}} 0 16.8p
wrdata rise_0.174_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.174 1.2}} ]
alter cy 108f
tran 22.2p {{after 0.1 0.174 8.144}} 0 22.2p
wrdata rise_0.174_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.174 1.2}} ]
alter cy 180f
tran 31.2p {{after 0.1 0.174 11.744}} 0 31.2p
wrdata rise_0.174_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.174 1.2}} ]
alter cy 300f
tran 46.2p {{after 0.1 0.174 17.744}} 0 46.2p
wrdata rise_0.174_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.3294 1.2}} ]
alter cy 1f
tran 11.7p {{after 0.1 0.3294 3.369}} 0 11.7p
wrdata rise_0.3294_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.3294 1.2}} ]
alter cy 23.4f
tran 14.5p {{after 0.1 0.3294 4.489}} 0 14.5p
wrdata rise_0.3294_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.3294 1.2}} ]
alter cy 39f
tran 16.4p {{after 0.1 0.3294 5.269}} 0 16.4p
wrdata rise_0.3294_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.3294 1.2}} ]
alter cy 64.8f
tran 19.7p {{after 0.1 0.3294 6.559}} 0 19.7p
wrdata rise_0.3294_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.3294 1.2}} ]
alter cy 108f
tran 25.1p {{after 0.1 0.3294 8.719}} 0 25.1p
wrdata rise_0.3294_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.3294 1.2}} ]
alter cy 180f
tran 34.1p {{after 0.1 0.3294 12.319}} 0 34.1p
wrdata rise_0.3294_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.3294 1.2}} ]
alter cy 300f
tran 49.1p {{after 0.1 0.3294 18.319}} 0 49.1p
wrdata rise_0.3294_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.6408 1.2}} ]
alter cy 1f
tran 17.4p {{after 0.1 0.6408 4.521}} 0 17.4p
wrdata rise_0.6408_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.6408 1.2}} ]
alter cy 23.4f
tran 20.2p {{after 0.1 0.6408 5.641}} 0 20.2p
wrdata rise_0.6408_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.6408 1.2}} ]
alter cy 39f
tran 22.2p {{after 0.1 0.6408 6.421}} 0 22.2p
wrdata rise_0.6408_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.6408 1.2}} ]
alter cy 64.8f
tran 25.4p {{after 0.1 0.6408 7.711}} 0 25.4p
wrdata rise_0.6408_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.6408 1.2}} ]
alter cy 108f
tran 30.8p {{after 0.1 0.6408 9.871}} 0 30.8p
wrdata rise_0.6408_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.6408 1.2}} ]
alter cy 180f
tran 39.8p {{after 0.1 0.6408 13.471}} 0 39.8p
wrdata rise_0.6408_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 0.6408 1.2}} ]
alter cy 300f
tran 54.8p {{after 0.1 0.6408 19.471}} 0 54.8p
wrdata rise_0.6408_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 1.263 1.2}} ]
alter cy 1f
tran 28.9p {{after 0.1 1.263 6.824}} 0 28.9p
wrdata rise_1.263_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 1.263 1.2}} ]
alter cy 23.4f
tran 31.7p {{after 0.1 1.263 7.944}} 0 31.7p
wrdata rise_1.263_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 1.263 1.2}} ]
alter cy 39f
tran 33.6p {{after 0.1 1.263 8.724}} 0 33.6p
wrdata rise_1.263_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 1.263 1.2}} ]
alter cy 64.8f
tran 36.9p {{after 0.1 1.263 10.014}} 0 36.9p
wrdata rise_1.263_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 1.263 1.2}} ]
alter cy 108f
tran 42.3p {{after 0.1 1.263 12.174}} 0 42.3p
wrdata rise_1.263_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 1.263 1.2}} ]
alter cy 180f
tran 51.3p {{after 0.1 1.263 15.774}} 0 51.3p
wrdata rise_1.263_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 1.263 1.2}} ]
alter cy 300f
tran 66.3p {{after 0.1 1.263 21.774}} 0 66.3p
wrdata rise_1.263_0.3 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 2.5074 1.2}} ]
alter cy 1f
tran 51.8p {{after 0.1 2.5074 11.428}} 0 51.8p
wrdata rise_2.5074_0.001 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 2.5074 1.2}} ]
alter cy 23.4f
tran 54.6p {{after 0.1 2.5074 12.548}} 0 54.6p
wrdata rise_2.5074_0.0234 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 2.5074 1.2}} ]
alter cy 39f
tran 56.5p {{after 0.1 2.5074 13.328}} 0 56.5p
wrdata rise_2.5074_0.039 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 2.5074 1.2}} ]
alter cy 64.8f
tran 59.8p {{after 0.1 2.5074 14.618}} 0 59.8p
wrdata rise_2.5074_0.0648 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 2.5074 1.2}} ]
alter cy 108f
tran 65.2p {{after 0.1 2.5074 16.778}} 0 65.2p
wrdata rise_2.5074_0.108 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 2.5074 1.2}} ]
alter cy 180f
tran 74.2p {{after 0.1 2.5074 20.378}} 0 74.2p
wrdata rise_2.5074_0.18 i(va) v(a) v(y)
destroy all
alter @va[pwl] = [ {{source rise 0.1 2.5074 1.2}} ]
alter cy 300f
tran 89.2p {{after 0.1 2.5074 26.378}} 0 89.2p
wrdata rise_2.5074_0.3 i(va) v(a) v(y)
destroy all
quit
.endc
.end
