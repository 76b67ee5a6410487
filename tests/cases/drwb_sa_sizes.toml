# starting sizes of the sense amplifier slice for layout development, before make size writes its own
[drwb_sa]
pre = { w = 1.68, l = 0.15, nf = 1 }
rs = { w = 1.0, l = 0.15, nf = 1 }
latch_n0 = { w = 1.0, l = 0.5, nf = 2 }
latch_n1 = { w = 1.0, l = 0.5, nf = 2 }
latch_p = { w = 1.0, l = 0.5, nf = 1 }
tail = { w = 1.0, l = 0.15, nf = 2 }
write = { w = 1.0, l = 0.15, nf = 1 }
writeback = { w = 1.0, l = 0.15, nf = 2 }
logic_n = { w = 0.42, l = 0.15, nf = 1 }
logic_p = { w = 1.26, l = 0.15, nf = 1 }
keeper = { w = 0.42, l = 0.5, nf = 1 }
out_n = { w = 1.26, l = 0.15, nf = 1 }
out_p = { w = 0.84, l = 0.15, nf = 2 }
drive_n = { w = 1.68, l = 0.15, nf = 1 }
drive_p = { w = 1.26, l = 0.15, nf = 1 }
