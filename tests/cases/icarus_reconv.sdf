(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "icarus_reconv")
 (VENDOR "chargesheet")
 (PROGRAM "written for consume/icarus.test")
 (VERSION "0.1")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.150000:0.150000:0.150000) (0.120000:0.120000:0.120000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.110000:0.110000:0.110000) (0.090000:0.090000:0.090000))
   )
  )
 )
 (CELL
  (CELLTYPE "tnand2")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061000:0.061000:0.061000) (0.071000:0.071000:0.071000))
    (IOPATH B Y (0.083000:0.083000:0.083000) (0.097000:0.097000:0.097000))
   )
  )
 )
 (CELL
  (CELLTYPE "tnand2")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061000:0.061000:0.061000) (0.071000:0.071000:0.071000))
    (IOPATH B Y (0.083000:0.083000:0.083000) (0.097000:0.097000:0.097000))
   )
  )
 )
 (CELL
  (CELLTYPE "tnand2")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061000:0.061000:0.061000) (0.071000:0.071000:0.071000))
    (IOPATH B Y (0.083000:0.083000:0.083000) (0.097000:0.097000:0.097000))
   )
  )
 )
 (CELL
  (CELLTYPE "icarus_reconv")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT inst0/Y inst3/B (0.004000:0.004000:0.004000) (0.005000:0.005000:0.005000))
    (INTERCONNECT a inst2/A (0.002000:0.002000:0.002000) (0.003000:0.003000:0.003000))
   )
  )
 )
)
