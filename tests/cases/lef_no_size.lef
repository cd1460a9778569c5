VERSION 5.7 ;

MACRO swante_side_no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE swante_dh ;
  OBS
    LAYER Metal2 ;
      RECT 0.250 1.000 0.460 6.000 ;
  END
END swante_side_no_size

END LIBRARY
