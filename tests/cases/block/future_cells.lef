# Fixture for tests of flow/roles.tcl: macro headers (pins only, no geometry) of
# further cells, one more per role than the library has (a second slew-limited
# driver, receivers, an ESD stage, keepers, a clamp), so the block's role binding
# shows it takes a new cell without an edit to the RTL.  Not a library view.
MACRO uxpadrow__drv_slew_4
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END uxpadrow__drv_slew_4
MACRO uxpadrow__rx_schmitt_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END uxpadrow__rx_schmitt_1
MACRO uxpadrow__rx_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END uxpadrow__rx_1
MACRO uxpadrow__esd_sec
  CLASS CORE ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
  END PAD
  PIN CORE
    DIRECTION INOUT ;
    USE SIGNAL ;
  END CORE
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END uxpadrow__esd_sec
MACRO uxpadrow__keep_up
  CLASS CORE ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
  END P
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END uxpadrow__keep_up
MACRO uxpadrow__keep_dn
  CLASS CORE ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
  END P
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END uxpadrow__keep_dn
MACRO uxpadrow__clamp_gg
  CLASS CORE ;
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
  END P
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END uxpadrow__clamp_gg
END LIBRARY
