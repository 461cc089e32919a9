  violation type: Short
    srcs: net:_104_ net:_117_
    bbox = ( 21.85, 30.6 ) - ( 22.01, 30.74 ) on Layer met1
  violation type: Short
    srcs: net:_104_ PIN/VPWR
    bbox = ( 21.85, 32.49 ) - ( 22.01, 32.63 ) on Layer met1
