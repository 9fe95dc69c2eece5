* supply node vdd missing: an Error line and no figure
vpa pa 0 pwl(0 0 1n 0 1.04n 1.2 1.3n 1.2 1.34n 0)
vpb pb 0 pwl(0 0 4n 0 4.04n 1.2 4.3n 1.2 4.34n 0)
vwb wb 0 pwl(0 0 7n 0 7.04n 1.2 8n 1.2 8.04n 0)
vwl wl 0 pwl(0 0 1.02n 0 1.12n 1.2 1.33n 1.2 {1.33n+60p} 0 4.02n 0 4.12n 1.2 4.359n 1.2 {4.359n+60p} 0 7.02n 0 7.12n 1.2 8n 1.2 8.06n 0 11.5n 0 11.6n 0.03 11.7n 0 14.2n 0 14.3n 0.02 14.4n 0 18n 0 18.1n 0.01 18.2n 0)

.tran 10p 22n 0 10p
