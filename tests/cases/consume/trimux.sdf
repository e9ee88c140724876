(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "trimux")
 (VENDOR "chargesheet")
 (PROGRAM "written for consume/icarus_tristate.test")
 (VERSION "0.1")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "trimux")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT i0/Y u2/TE (0.004000:0.004000:0.004000) (0.005000:0.005000:0.005000))
    (INTERCONNECT i1/Y zn (0.001000:0.001000:0.001000) (0.002000:0.002000:0.002000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE i0)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.200000:0.200000:0.200000) (0.150000:0.150000:0.150000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE i1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.030000:0.030000:0.030000) (0.020000:0.020000:0.020000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.101000:0.101000:0.101000) (0.061000:0.061000:0.061000))
    (IOPATH TE Z (0.111000:0.111000:0.111000) (0.071000:0.071000:0.071000) (0.011000:0.011000:0.011000) (0.121000:0.121000:0.121000) (0.081000:0.081000:0.081000) (0.051000:0.051000:0.051000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.102000:0.102000:0.102000) (0.062000:0.062000:0.062000))
    (IOPATH TE Z (0.112000:0.112000:0.112000) (0.072000:0.072000:0.072000) (0.012000:0.012000:0.012000) (0.122000:0.122000:0.122000) (0.082000:0.082000:0.082000) (0.052000:0.052000:0.052000))
   )
  )
 )
)
