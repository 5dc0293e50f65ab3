VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tracks_cell
  CLASS CORE ;
  FOREIGN tracks_cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.750 BY 7.200 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 2.200 0.400 2.600 ;
      LAYER Metal3 ;
        RECT 2.000 4.290 2.500 4.490 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.055 0.200 2.255 0.400 ;
      LAYER Via1 ;
        RECT 3.560 2.305 3.750 2.495 ;
    END
  END B
  OBS
      LAYER Metal2 ;
        RECT 0.560 2.300 0.760 2.500 ;
        RECT 8.085 0.300 8.485 1.500 ;
        RECT 8.510 2.000 8.910 3.200 ;
        RECT 11.060 0.300 11.460 0.700 ;
        RECT 12.560 0.300 12.760 1.500 ;
      LAYER Via2 ;
        RECT 5.065 2.715 5.255 2.905 ;
        RECT 6.155 1.105 6.345 1.295 ;
      LAYER Metal3 ;
        RECT 0.100 3.905 1.000 4.105 ;
      LAYER Via3 ;
        RECT 0.155 5.500 0.345 5.690 ;
  END
END tracks_cell
END LIBRARY
