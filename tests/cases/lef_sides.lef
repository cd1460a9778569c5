VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE swante_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END swante_dh

# Metal2 and signal pins at exactly the keep-outs, rails and power straps at the sides
MACRO swante_side_at_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN swante_side_at_limit 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE swante_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.105 0.600 0.365 0.960 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.555 4.360 1.815 4.360 1.815 4.720 1.555 4.720 ;
      LAYER Metal2 ;
        RECT 1.460 4.000 1.670 5.000 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.000 0.220 0.160 1.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.090 2.000 0.350 2.360 ;
    LAYER Metal2 ;
      RECT 0.250 1.000 0.460 6.000 ;
  END
END swante_side_at_limit

# obstruction Metal2 5 nm inside the keep-out at the left side
MACRO swante_side_metal2_left
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SITE swante_dh ;
  OBS
    LAYER Metal2 ;
      RECT 0.245 1.000 0.455 6.000 ;
  END
END swante_side_metal2_left

# pin Metal2 5 nm inside the keep-out at the right side
MACRO swante_side_metal2_right
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SITE swante_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.465 4.000 1.675 5.000 ;
    END
  END Y
END swante_side_metal2_right

# signal pin Metal1 5 nm nearer the left side than the kit's least pin distance
MACRO swante_side_pin_left
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SITE swante_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.600 0.360 0.960 ;
    END
  END A
END swante_side_pin_left

# the same at the right side, given through the macro's origin
MACRO swante_side_pin_right
  CLASS CORE ;
  ORIGIN 0.100 0 ;
  SIZE 1.920 BY 7.560 ;
  SITE swante_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.460 0.600 1.720 0.960 ;
    END
  END CLK
END swante_side_pin_right

END LIBRARY
