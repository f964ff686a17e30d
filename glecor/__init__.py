"""glecor: the correlating back end of one UWB radar channel on SKY130."""
