"""ondel-sizer: minimum-power two-stage Miller op amps on SKY130."""

__version__ = "0.1.0"
