(kld_tx
    (Description "kirlinedriver 2 Gb/s NRZ CML transmitter: three-tap FFE as the driver's 64-unit DACs set it")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version of this parameter file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init applies the FFE to the impulse response"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the same FFE to the stimulus"))
    )
    (Model_Specific
        (pre (Usage In) (Type Integer) (Format Range 0 0 15) (Default 0)
            (Description "pre-cursor code, units of I_T/64 on the following bit"))
        (main (Usage In) (Type Integer) (Format Range 63 35 63) (Default 63)
            (Description "main code, must be 63 - pre - post; one fixed unit adds to it"))
        (post (Usage In) (Type Integer) (Format Range 0 0 31) (Default 0)
            (Description "post-cursor code, units of I_T/64 on the previous bit; pre + post must not exceed 28"))
        (swing (Usage In) (Type Float) (Format Range 600 400 800) (Default 600)
            (Description "taps-off differential pad swing in mVppd; the output scales as swing/600"))
    )
)
