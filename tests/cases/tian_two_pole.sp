* Two-pole loop of ideal elements, broken as in the loop bench

* LOOP
* From the gate side of the break back to the driver: two inverting
* transconductance stages with one pole each, then an inverting output stage
* behind 10 kOhm. The 10 kOhm input at the gate side halves what the driver
* delivers, so the loop gain at DC is 1m * 100k * 1m * 10k * 2 / 2 = 1000.
rinput gate 0 10k
gfirst first 0 gate 0 1m
rfirst first 0 100k
cfirst first 0 1.6n
gsecond second 0 first 0 1m
rsecond second 0 10k
csecond second 0 16p
edrive drive 0 0 second 2
rdrive drive out 10k

* LOOP BREAK
vinject x out dc 0 ac 1
vbuffer gate x 0
iinject 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

alter iinject acmag=0
alter vinject acmag=1
ac dec 40 1 1g
wrdata tian_v.txt v(x) i(vinject)

alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 1g
wrdata tian_i.txt v(x) i(vinject)
.endc

.end
