# A part without a rows proc
namespace eval budget::norows {}
proc budget::norows::figures {} { return {} }
