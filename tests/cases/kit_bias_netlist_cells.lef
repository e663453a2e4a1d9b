MACRO INVT
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
	OBS
		LAYER RVTN ;
			RECT 0 0 0.162 0.135 ;
		LAYER RVTP ;
			RECT 0 0.135 0.162 0.27 ;
	END
END INVT
